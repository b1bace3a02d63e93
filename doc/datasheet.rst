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
the ring rails, section 9). No block is drawn and no model is built, so no
figure is extracted or from a model. The figures of sections 5 to 7 come
from the `.ci/run` of a clean clone of commit fbf43e7
(`signoff run signoff/runt.toml` over tt, ss_cold and ff_hot, the CI run),
and the others from the one-off runs named beside them.

2. Pins
=======

The pins of runt_top are given below.

========  ===================  ==============================================
Pin       Range                Function
========  ===================  ==============================================
VIN       0.25 to 0.40 V       thermoelectric input
VOUT      0 to 1.90 V          regulated output
EN        0 or 1.62 to 1.98 V  a rising edge after VIN has settled starts the
                               pump and high keeps it running; low opens S_A,
                               S_B and the output switch
RANGE     0 or 1.62 to 1.98 V  high adds bank B (range H), low is range L
VREF      0.60 V               reference; 1.0 V holds the comparator to run
GND       0                    ground and substrate
========  ===================  ==============================================

EN and RANGE drive gates only. The start one-shot charges once from EN's
rising edge, and everything that switches in regulation runs from VIN or
VOUT. EN must be driven by a logic output and must rise after VIN has
settled. With EN already high when VIN appears, or raised slowly, the
circuit does not start at ss_cold. The benches raise EN in 1 ns through
1 kohm at 1 us, 0.9 us after VIN has reached its level.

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
divider turn off. A latch powered from VOUT, with no static current, is set
while EN is low and holds the ring after EN rises again, until the
comparator's ready output shows that it is biased, so that a charged VOUT is
never pumped blind. The output switch then closes only once a small
detector finds VOUT_P at VOUT or above, so the pump's flying capacitors do
not discharge VOUT. The end of the start one-shot also clears the latch,
so a VOUT below the comparator's valid level (1.13 to 1.19 V), which never
brings ready, takes the cold-start path. Below about 1 V at ss_cold with a
load, that path does not yet recover (section 9).

4. Blocks
=========

The blocks and their content are listed below. MIM totals include every
cap_mim_m3_1 instance of the block.

=================  =========  ========  =====================================
Cell               MOSFETs    MIM (pF)  Role
=================  =========  ========  =====================================
runt_btro_cell     60         116.0     ring delay cell, start and hold
runt_bankb_cell    20         115.2     bank B bootstrap pairs and drivers
runt_pump_stage    14         6.4       cross-coupled stage, well selectors
runt_comp          46         0.05      comparator, start-up, valid, ready
runt_div           1          4.3       1/3 divider, compensated
runt_ctrl          63         1.6       switches, start, hold, re-enable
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
function_tt         1.75 to 1.85 V       1.791 V                              met
function            1.75 to 1.85 V       1.783 V (ss_cold)                    met
open_loop_vout      >= 1.85 V            0.004 V ss_cold; 2.154 V ff_hot      open
pce_range_l         >= 15 %              9.7 % ff_hot; none at ss_cold        open
startup_t90         <= 60 us             45.2 us (ss_cold), start-up to       met
                                         1.62 V from a discharged circuit
reg_h_min           >= 1.70 V            1.688 V (ff_hot 0.40 V, 2 uA)        open
reg_h_max           <= 1.90 V            1.901 V (ff_hot 0.40 V, 2 uA)        open
reg_h25_min/max     1.70 to 1.90 V       regulates at tt, up to 0.5 uA, only  open
reg_l_min           >= 1.70 V            1.720 V; 0.25 V does not regulate    open
reg_l_max           <= 1.90 V            1.863 V; 0.25 V does not regulate    open
reg_mc_max          <= 1.90 V            1.918 V (worst of ten samples)       open
reg_mc_min_030      >= 1.70 V            eight samples, two stopped           open
reg_mc_min_025      >= 1.70 V            no regulation at 0.25 V, 1 uA        open
off_iin             <= 50 nA             0.29 nA (ff_hot, 0.40 V)             met
idle_pin            <= 8 uW              2.07 uW (range L)                    met
comp_startup        <= 1.50 V            1.338 V (ss_cold)                    met
comp_startup_trip   1.75 to 1.85 V       1.874 V (ff_hot, 1 V/us)             open
model_vout          <= 5 %               model not built                      open
en_current          <= 10 nA             0.98 nA (ff_hot)                     met
off_iout            <= 20 nA             4.4 nA (ff_hot)                      met
reenable_max        <= 1.90 V            1.893 V (ff_hot)                     met
divider_lag         <= 5 mV              3.34 mV (ss_cold)                    met
==================  ===================  ===================================  ========

en_current, off_iout, reenable_max and divider_lag are the project's own rows. The
reported rows, which gate nothing, are given below.

=================  ==========================================================
Row                Figure
=================  ==========================================================
pce_range_h        32.3 % at tt, VIN 0.30 V, 2 uA
low_vin_start      the ring does not start at VIN 0.20 V (VOUT under 10 mV)
reverse_charge     2.42 pC per ring cycle at ss_cold and 4.72 at ff_hot (the tt
                   ring run stopped): the channel charge of the 24 precharge
                   switches that flows against the boost, split by the sign
                   of each switch's drain-source voltage (measured,
                   non-binding)
core_area          not drawn yet
output_noise       an estimate from .noise with the ring held and VOUT
                   biased from the bench through 100 kohm (ngspice has no
                   periodic noise analysis): 832 uV rms at tt, 37 uV at
                   ss_cold, 674 uV at ff_hot; its operating point converged
                   only through ngspice's transient fallback, so the figures
                   are not trusted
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
tt         stopped   -          -           -
ss_cold    0.74      2.68       15.3        19.4
ff_hot     4.53      2.67       10.8        5.8
=========  ========  =========  ==========  =========

The tt ring run stopped with timestep too small at 23 us, so it printed no
figure.

From all nodes at 0 and with no mismatch (`make oneoff-r2`), the ring is at
2.4 VIN or more 0.07 cycles after start falls at tt and 0.76 cycles at
ss_cold, and runs at 2.71 and 2.70 VIN. The ff_hot run stopped with timestep
too small at EN. These runs, like those of `make oneoff-enpulse` and `make
oneoff-dcstart` below, were made with the hold gate's wire load of the
design failures (4.16), which this release does not have. The figure below
shows cell 1 in the runs of an earlier netlist (the plots of the last
release), at all three corners.

.. image:: fig_ring.png

With EN low for 0.2, 2 or 20 us during start-up (`make oneoff-enpulse`),
every rise asserts start again for 0.38 to 0.91 us and the ring is at full
swing 0.04 to 0.07 us (tt) and 0.24 to 0.64 us (ss_cold) after it falls.
After 20 us low, the climb from the second edge to 1.62 V misses the 60 us
of startup_t90 at ss_cold.
With EN tied high before VIN appears (`make oneoff-dcstart`), the ring
reaches full swing 124 us after VIN has settled at tt and does not start
within the run at ss_cold. At ff_hot and VIN 0.25 V the ring collapses to
about 1.6 VIN after the start kick, so VIN 0.25 V does not regulate there
(`make crossings`).

7. Regulation
=============

The figure below shows VOUT and stop in the reg bench of the same run, at tt
(VIN 0.30 V, 1 uA) and ff_hot (VIN 0.40 V, no load). The bench starts with
VOUT at 1.70 V, so every corner regulates within its 100 us.

.. image:: fig_regulation.png

The charge that flows back from VOUT_P through the held pump at ff_hot, VIN
0.40 V is 68 nA in range H and 61 nA in range L (`make oneoff-backflow`),
and with EN low a held VOUT loses 4.4 nA at ff_hot (off bench). When EN rises
again after 20 us low with VOUT charged, VOUT peaks at 1.876 V (tt), 1.853 V (ss_cold) and 1.893 V (ff_hot) (reenable
bench), and falls to 1.592, 1.632 and 1.550 V before the comparator and the pump take over.
With VOUT fallen to 1.3 V, or to 0.8 V with no load, the circuit restarts
and regulates at 1.74 to 1.84 V (`make oneoff-reenable`, tt and ss_cold,
with the hold gate's wire load).
With VOUT at 0.8 V and 1 uA of load it does not recover at ss_cold (section
9).

8. Device voltages and test conditions
======================================

`make oneoff-r3` runs start-up, two holds and EN falling with VOUT charged,
and checks every device against 1.98 V between any two terminals and 0.3 V
of forward well or junction bias. At ss_cold, VIN 0.25 V, no pair exceeds
1.66 V, but the start stage's well is 0.64 V forward, because VOUT never
rises there to power its clamp. At ff_hot, VIN 0.40 V, a floating stack
node in the hold gate puts 2.92 V across one pfet when EN falls, the output
switch's gate logic sees 2.10 V with VOUT at 1.87 V, the start stage
2.03 V and the comparator's mirror 2.04 V, and every EN-gated device sees
EN's own 1.98 V. The start stage's well is 0.45 V forward there, bank B's
MN1 0.37 V and the ring's hold gates 0.32 V. In `make oneoff-abuse` at tt (the
same netlist), the VIN step puts 2.49 V once on the comparator's output pfet, and VIN at
0.45 V gives 0.41 V forward on the ring's D2 pfets and bank B's MN1. These
are open (device_voltage).

Open loop (VREF 1.0 V) is a test condition only. It puts up to 2.27 V on
VOUT at tt with 2 uA, and more with less load, on blocks rated for 1.98 V
between terminals.

9. Open items
=============

The open list is `signoff/pending`. In short: the comparator's stop path
and restart set the regulation extremes at ff_hot, VIN 0.40 V, the mismatch
maximum and the first stop on a fast ramp; at ss_cold the pump delivers
too little for open loop at 2 uA and for range L, partly because its n-well
selectors conduct backwards (a fix waits on a simulator stall);
VIN 0.25 V does not regulate with load; VOUT falls to 1.55 V at a re-enable
with VOUT charged; the VOUT-powered control does not recover from 0.8 V
with 1 uA at ss_cold; the rise after stop is over 15 mV; some devices
exceed their rating (section 8); the ring rails and phase-line nodes carry
no wire estimate yet, because adding them moved a stalled transient onto
the function runs; and the model, the drawn core and the planted faults are
not built.
