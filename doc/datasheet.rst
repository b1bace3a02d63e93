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
delay cells makes six phases that swing from about -VIN to 2 VIN. In each
half of a cell one pair of bootstrap capacitors feeds both the phase driver
D1 and the replica driver D2, which clocks one of three cross-coupled pump
stages. A second bank of bootstrap pairs and pump stages (bank B) is added
in range H. A self-biased hysteretic comparator powered from VOUT holds the
ring when the divided output reaches a 0.60 V reference. C_OUT (20 pF) and
C_IN (20 pF) are on chip.

Every figure here comes from transistor-level simulation of the schematics,
with junction areas, MIM bottom plates and wire loads estimated (except on
the ring rails, section 9). No block is
drawn and no model is built, so no figure is extracted or from a model. The
figures of section 5 come from the `.ci/run` of a clean clone that closed
this work (`signoff run signoff/runt.toml` over tt, ss_cold and ff_hot), and
those of section 6 from the one-off runs named there.

2. Pins
=======

The pins of runt_top are given below.

========  ===================  ==============================================
Pin       Range                Function
========  ===================  ==============================================
VIN       0.25 to 0.40 V       thermoelectric input
VOUT      0 to 1.90 V          regulated output
EN        0 or 1.62 to 1.98 V  high runs the pump, low opens S_A, S_B and the
                               output switch
RANGE     0 or 1.62 to 1.98 V  high adds bank B (range H), low is range L
VREF      0.60 V               reference; 1.0 V holds the comparator to run
GND       0                    ground and substrate
========  ===================  ==============================================

EN and RANGE drive gates only. The start one-shot charges once from EN's
rising edge, and everything that switches in regulation runs from VIN or
VOUT.

3. Operation
============

When EN rises, S_A connects VIN to the ring and bank A, S_B adds bank B when
RANGE is high, and the output switch joins the pump output VOUT_P to VOUT.
The start one-shot holds start at EN's level for about 0.8 us. While start
is high, every half holds both its capacitors charged to VIN_A (N_bp at
VIN_A over a grounded plate, N_bn at GND over a plate at VIN_A) and every
cell's outputs are forced apart. When start falls, a small MIM couples its
edge onto a kick node that drives every bottom plate at once, so the first
edges already see 2 to 3 VIN of gate drive and the ring is at full swing
within one cycle.

A 19 kohm poly after each cell's keeper node paces the phase edges, so that
the bottom-plate drivers, which see only 2 VIN of drive, keep up at ss_cold.
A weak latch at the far end squares the edge.

The comparator compares TAP (VOUT / 3) with VREF. Its stop output is shifted
down to hold (about 1.1 to 1.4 V) by a source follower from VOUT. hold opens
a pass pair in every phase line, so the ring freezes where it is with its
bootstrap capacitors charged, and it restarts at full swing when hold falls.
When EN falls, S_A, S_B and the output switch open and the comparator and
divider turn off.

4. Blocks
=========

The blocks and their content are listed below. MIM totals include every
cap_mim_m3_1 instance of the block.

=================  =========  ========  =====================================
Cell               MOSFETs    MIM (pF)  Role
=================  =========  ========  =====================================
runt_btro_cell     60         116.0     ring delay cell, start and hold
runt_bankb_cell    20         115.2     bank B bootstrap pairs and drivers
runt_pump_stage    6          6.4       cross-coupled stage, DNW selector
runt_comp          44         0.05      comparator, start-up, supply mask
runt_div           1          4.2       1/3 divider with speed-up caps
runt_ctrl          28         1.6       switches, start one-shot, hold
runt_core          -          731.7     3 ring, 3 bank B, 6 pump stages
=================  =========  ========  =====================================

5. Electrical characteristics
=============================

The table gives each row of the specification and of the project with its
limit and the worst figure over every corner and condition of the row, from
the schematic. "Met" means met at every corner and condition of the row.

==================  ===================  ===================================  ========
Row                 Limit                Worst figure                         Status
==================  ===================  ===================================  ========
function_tt         1.75 to 1.85 V       1.793 V                              met
function            1.75 to 1.85 V       1.776 V (ff_hot)                     met
open_loop_vout      >= 1.85 V            2.130 V ff_hot; ss_cold not settled  open
pce_range_l         >= 15 %              16.7 % tt; no figure ss_cold, ff_hot open
startup_t90         <= 60 us             32.2 us (ss_cold)                    met
reg_h_min           >= 1.70 V            1.676 V (ff_hot 0.30 V, 2 uA)        open
reg_h_max           <= 1.90 V            1.907 V (ff_hot 0.40 V, 1 uA)        open
reg_h25_min/max     1.70 to 1.90 V       regulates at tt, no load, only       open
reg_l_min           >= 1.70 V            1.672 V (tt 0.30 V, 0.5 uA)          open
reg_l_max           <= 1.90 V            1.866 V; 0.25 V does not regulate    open
reg_mc_max          <= 1.90 V            1.920 V (worst of ten samples)       open
reg_mc_min_030      >= 1.70 V            1.708 V, one sample stopped          open
reg_mc_min_025      >= 1.70 V            no regulation at 0.25 V, 1 uA        open
off_iin             <= 50 nA             0.29 nA (ff_hot, 0.40 V)             met
idle_pin            <= 8 uW              2.30 uW (range L)                    met
comp_startup        <= 1.50 V            1.353 V (ss_cold)                    met
comp_startup_trip   1.75 to 1.85 V       1.932 V (tt, 1 V/us)                 open
model_vout          <= 5 %               model not built                      open
en_current          <= 10 nA             1.0 nA (ff_hot)                      met
off_iout            <= 20 nA             2.6 nA (ff_hot)                      met
reenable_max        <= 1.90 V            1.899 V (tt, ff_hot), 1 mV margin   met
==================  ===================  ===================================  ========

en_current, off_iout and reenable_max are the project's own rows. The
reported rows, which gate nothing, are given below.

=================  ==========================================================
Row                Figure
=================  ==========================================================
pce_range_h        33.2 % at tt, VIN 0.30 V, 2 uA
low_vin_start      the ring does not start at VIN 0.20 V (VOUT under 10 mV)
reverse_charge     3.26 pC per ring cycle at tt, 2.77 at ss_cold, 7.56 at
                   ff_hot: the channel charge of the 24 precharge switches
                   that flows against the boost, split by the sign of each
                   switch's drain-source voltage (measured, non-binding)
core_area          not drawn yet
output_noise       an estimate from .noise with the ring held and VOUT
                   biased from the bench through 100 kohm (ngspice has no
                   periodic noise analysis): 857 uV rms at tt, 37 uV at
                   ss_cold, 75 uV at ff_hot; its operating point converged
                   only through ngspice's transient fallback, so the tt
                   figure is not trusted
=================  ==========================================================

6. Ring
=======

The ring figures with the pump running open loop at 1 uA, VIN 0.30 V, VOUT
starting near 1.8 V (ring bench, the same run) are given below. swing_vin is
half the peak-to-peak of P3+ - P3- over VIN_A, 3 for an ideal tripler.
residue_mv is what a bottom plate or N_bn holds after its edge, and
packet_mv the largest step of VOUT on one edge.

=========  ========  =========  ==========  =========
Corner     fosc MHz  swing_vin  residue mV  packet mV
=========  ========  =========  ==========  =========
tt         2.56      2.77       11.1        9.7
ss_cold    0.84      2.72       11.6        18.9
ff_hot     4.63      2.63       11.8        6.9
=========  ========  =========  ==========  =========

From all nodes at 0 and with no mismatch (`make oneoff-r2`), the ring is at
2.4 VIN or more 0.07, 0.78 and 0.09 cycles after start falls at tt, ss_cold
and ff_hot. The figure below shows cell 1 in those runs.

.. image:: fig_ring.png

With EN low for 0.2, 2 or 20 us during start-up (`make oneoff-enpulse`),
every rise asserts start again for 0.26 to 0.91 us and the ring is at full
swing 0.03 us (tt) and 0.22 to 0.27 us (ss_cold) after it falls. With EN
tied high before VIN appears (`make oneoff-dcstart`), the ring reaches full
swing 126 us after VIN has settled at tt and does not start within 135 us at
ss_cold. At ff_hot and VIN 0.25 V the ring collapses to about 1.5 VIN after
the start kick, so VIN 0.25 V does not regulate there.

7. Regulation
=============

The figure below shows VOUT and stop in the reg bench of the same run, at tt
(VIN 0.30 V, 1 uA) and ff_hot (VIN 0.40 V, no load). The bench starts with
VOUT at 1.70 V, so every corner regulates within its 100 us.

.. image:: fig_regulation.png

About 1.1 uA flows back from VOUT through the held pump at ff_hot, VIN
0.40 V (ring harness, VOUT held at 1.80 V, run while designing), against a
budget of 100 nA. When EN rises again after 20 us low, the output switch
joins VOUT to a pump output that has discharged, and VOUT falls to 0.79 V at
tt.

8. Device voltages and test conditions
======================================

`make oneoff-r3` runs start-up, two holds and EN low. At ss_cold, VIN
0.25 V, no two terminals exceed 1.68 V, but the pump p-wells reach 0.60 V
forward during transfers. At ff_hot, VIN 0.40 V, the output switch and its
gate inverter see 2.07 V gate to body while VOUT_P overshoots, the start
stage 2.04 V, and the pump p-wells 0.58 V forward. Both are open.

Open loop (VREF 1.0 V) is a test condition only. It puts up to 2.34 V on
VOUT at tt with 2 uA, and more with less load, on blocks rated for 1.98 V
between terminals.

9. Open items
=============

The open list is `signoff/pending`. In short: the comparator's latency and
lower trip set the regulation extremes and the mismatch maximum; the pump
delivers too little at ss_cold for open loop at 2 uA and for range L at
0.5 uA; VIN 0.25 V does not regulate with load; the re-enable latch, the
model, the drawn core and the planted faults are not built; the crossings
have not been run. The ring rails and phase-line nodes carry no wire
estimate yet, because adding them moved a stalled transient onto the
function runs.
