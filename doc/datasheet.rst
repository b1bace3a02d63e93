.. --------------------------------------------------------------------------
.. datasheet.rst  RUNT charge pump datasheet, schematic figures
.. --------------------------------------------------------------------------

===========================================
RUNT step-up charge pump, SKY130 datasheet
===========================================

1. Description
==============

RUNT lifts a 0.25 to 0.40 V thermoelectric input to a regulated 1.80 V rail
for loads up to 2 uA. A differential bootstrapped ring oscillator of three
delay cells makes six phases, replica drivers clock two banks of three
cross-coupled pump stages, and a self-biased hysteretic comparator powered
from VOUT stops the ring when the divided output reaches a 0.60 V reference.
EN powers the control logic and gates the input, and RANGE adds the second
pump bank for loads above 0.5 uA. C_OUT (20 pF) and C_IN (20 pF) are on chip.

Every figure in this datasheet comes from transistor-level simulation of the
schematics, with junction areas, MIM bottom plates and wire loads estimated.
No block is drawn yet, so no figure is extracted, and no figure comes from a
model. This cut regulates at the typical corner, and most rows of the
specification are still open (section 5).

2. Pins
=======

The pins of runt_top are given below.

========  ===================  ==============================================
Pin       Range                Function
========  ===================  ==============================================
VIN       0.25 to 0.40 V       thermoelectric input
VOUT      0 to 1.90 V          regulated output
EN        0 or 1.62 to 1.98 V  high runs the pump, low holds and isolates it
RANGE     0 or 1.62 to 1.98 V  high adds bank B (range H), low is range L
VREF      0.60 V               reference; 1.0 V holds the comparator to run
GND       0                    ground and substrate
========  ===================  ==============================================

3. Operation
============

When EN rises, S_A connects VIN to the ring and bank A, and S_B adds bank B
when RANGE is high. The control block makes a logic rail one threshold below
EN (0.84 V at ss_cold to 1.18 V at ff_hot) and holds RUN low and RUNB high
for about 1 us. While RUN is low, every ring cell forces Out+ high and Out-
low and its rails are reset, so the ring starts in its differential mode.
The release edges of RUN and RUNB kick the ring rails through small MIM
capacitors, which gives the first edges a boosted swing.

Each ring cell holds two triplers per half. The ring tripler (D1, 6 pF
bootstrap capacitors) drives the next cell only, and the drive tripler (D2,
3 pF) drives a pump stage, so the pump charge does not load the ring rails.
Precharge switches are gated by the cell input In+, not by the output.

The comparator compares TAP (VOUT / 3) with VREF. stop is masked while VOUT
is below the comparator's supply-valid level (1.13 to 1.37 V) and pulls RUN
low, which holds the ring. When VOUT falls by the hysteresis, RUN rises and
the ring restarts. When EN falls, RUN falls, S_A and S_B open, and the
comparator and divider turn off.

4. Blocks
=========

The blocks and their content are listed below. MIM totals include every
cap_mim_m3_1 instance of the block.

=================  =========  ========  =====================================
Cell               MOSFETs    MIM (pF)  Role
=================  =========  ========  =====================================
runt_btro_cell     48         45.6      ring delay cell, hold and kick
runt_bankb_cell    18         12.0      bank B drive triplers
runt_pump_stage    6          8.0       cross-coupled stage, DNW selector
runt_comp          44         0.05      comparator, start-up, supply mask
runt_div           1          4.2       1/3 divider with speed-up caps
runt_ctrl          25         3.6       power gates, RUN delay, logic rail
runt_core          -          220.6     3 ring, 3 bank B, 6 pump stages
=================  =========  ========  =====================================

5. Electrical characteristics
=============================

The table gives each row of the specification with its limit and the worst
figure of the whole `signoff run signoff/runt.toml`, over the corners tt
(27 C), ss_cold (0 C, res and cap high) and ff_hot (70 C, res and cap low),
all from the schematic. "Met" means met at every corner and condition of
the row.

==================  ===================  ===========================  ========
Row                 Limit                Worst figure                 Status
==================  ===================  ===========================  ========
function_tt         1.75 to 1.85 V       1.783 V (tt)                 met
function            1.75 to 1.85 V       no regulation at ss_cold     open
open_loop_vout      >= 1.85 V            0.04 V ss_cold, 1.52 V tt    open
pce_range_l         >= 15 %              3.1 % ff_hot, none at tt     open
startup_t90         <= 60 us             27.8 us tt, ss_cold none     open
reg_h_min           >= 1.70 V            1.643 V (ff_hot, 2 uA)       open
reg_h_max           <= 1.90 V            1.986 V (ff_hot, 0.40 V)     open
reg_h25_min/max     1.70 to 1.90 V       no regulation at 0.25 V      open
reg_l_min           >= 1.70 V            1.679 V (ff_hot, 0.30 V)     open
reg_l_max           <= 1.90 V            1.951 V (ff_hot, 0.40 V)     open
reg_mc_max          <= 1.90 V            1.964 V (sample 10)          open
reg_mc_min_030      >= 1.70 V            no regulation at 2 uA        open
reg_mc_min_025      >= 1.70 V            no regulation at 0.25 V      open
off_iin             <= 50 nA             0.167 nA (ff_hot, 0.40 V)    met
idle_pin            <= 8 uW              7.44 uW (tt, range L)        met
comp_startup        <= 1.50 V            1.367 V (ss_cold)            met
comp_startup_trip   1.75 to 1.85 V       1.936 V (tt, 1 V/us)         open
model_vout          <= 5 %               model not built              open
reenable_max        <= 1.90 V            1.915 V (ff_hot, 0.40 V)     open
==================  ===================  ===========================  ========

The last row, reenable_max, is the project's own: after regulation, EN is
low for 20 us and high again with VOUT still charged, and VOUT must stay at
or under 1.90 V.

The reported rows, which gate nothing, are given below.

=================  ==========================================================
Row                Figure
=================  ==========================================================
pce_range_h        no regulation at tt, VIN 0.30 V, 2 uA
low_vin_start      VOUT 0.27 V after 70 us at VIN 0.20 V (tt), 0.8 V asked
reverse_charge     9.9 pC per ring cycle (tt), summed over 36 precharge
                   switches while VOUT still climbs; the ring does not run at
                   ss_cold
core_area          not drawn yet
output_noise       37.6 uV rms at tt, 73.5 uV at ff_hot, an estimate from
                   .noise with the ring held and VOUT biased from the bench
                   through 100 kohm (ngspice has no periodic noise analysis)
=================  ==========================================================

Other figures from the same run at tt and VIN 0.30 V: the ring runs at
1.72 MHz, open loop at 2 uA draws 44 uA from VIN, and with EN low and VOUT
held at 1.80 V the operating point draws 274 nA from VOUT at tt, against a
goal of 20 nA. In the reenable bench at ff_hot, VOUT falls from 1.8 to
1.18 V in 20 us with EN low, which is about 600 nA, most of it back through
the pump.

Open loop (VREF 1.0 V) is a test condition only. It puts up to 1.99 V on
VOUT at ff_hot with 2 uA, and more with less load, on blocks rated for
1.98 V between terminals.

6. Waveforms
============

The figure below shows VOUT and stop in the reg bench, from a discharged
circuit, at tt (VIN 0.30 V, 1 uA) and at ff_hot (VIN 0.40 V, no load). At
tt the loop cycles between about 1.72 and 1.83 V. At ff_hot every cycle
overshoots to about 1.98 V, because the comparator takes 140 to 250 ns to
assert stop.

.. image:: fig_regulation.png

The next figure shows the phases of ring cell 1 and the rails of its Out+
half in `make oneoff-r2` at tt, VIN 0.30 V, from all nodes at 0. The ring is
differential and starts at once when RUN rises, but the phases swing only
-0.1 to 0.45 V and the rails only about -0.1 to 0.1 V and 0.25 to 0.43 V,
well short of -VIN to 2 VIN.

.. image:: fig_ring.png

7. Limitations of this cut
==========================

The lvt nfet at L 0.35 um carries about 1.7 nA/um at 0.30 V of gate drive,
some 200 times less than the lvt pfet. The ring therefore runs only with
6 pF ring capacitors, a forward body bias of VIN on its bottom-plate
inverters, and a kick at release, and it does not start at ss_cold. The
comparator is 7 to 12 times slower than the stop-latency budget, so
regulation overshoots at high VIN. The pump, ring and comparator all need
another design pass before the corners can close.
