.. --------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their coverage
.. --------------------------------------------------------------------------

==========================
RUNT design review table
==========================

1. Scope
========

The plan was reviewed by reading and hand calculation before any design work
(findings R1 to R6 and m1 to m5), and a second reading of the plan and the
specification added cases N1 to N3. The first cut was then rerun at three
corners and the revised plan read twice more (cases S1 to S9, P1 to P5 and
Q1 to Q5, section 3). The tables give each case, its severity, the fix or
the reason for none, the run or row that covers it, and the result so far.
Every result is from the schematic (xschem leaves with estimated
parasitics). The figures of section 3 come from the last whole `signoff run
signoff/runt.toml` (the `.ci/run` of a clean clone of commit fbf43e7) and
from the one-off runs named in each row; section 4 gives the crossings, the
pins' abuse and the device voltages. Section 2 keeps the first cut's
results where the ring and control block of section 3 have not been judged
against a case again.

2. Findings
===========

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - Overshoot at the strongest point (VIN 0.40 V, ff_hot, no load):
       one packet plus slew times a 50 ns stop latency gives 1.93 to 1.96 V.
     - serious
     - Overshoot budget of 75 mV, stop latency of 20 ns, ring hold within one
       phase step, bank B clocked one cell later, divider lead.
     - rows reg_h_max, reg_l_max, reg_mc_max (maximum over the whole run
       from EN rising, see S2)
     - Open. The comparator takes 140 to 250 ns from TAP crossing to stop,
       and VOUT reaches 1.986 V at ff_hot 0.40 V and 1.964 V in the worst
       mismatch sample at tt 0.40 V. The one-off edge count after the TAP
       crossing was not run.
   * - R2
     - From all nodes at 0 the ring can stay in common mode, so the pump
       never starts.
     - serious
     - Cross-coupled keeper in every cell; RUN low forces Out+ high and Out-
       low in every cell and resets the rails, and the release edge kicks the
       rails through small MIM capacitors.
     - row startup_t90 at every corner; `make oneoff-r2`
     - Met at tt: from all nodes at 0, the P3 pair first reaches 2.5 VIN
       0.53 ring cycles after RUN rises. The steady differential swing is
       only 1.75 VIN (0.52 V), so the bootstrap does not reach -VIN and
       2 VIN. At ss_cold the ring does not start at all.
   * - R3
     - RUN had no way into the ring, and a RUN-gated device on a phase node
       sees up to 2.38 V or conducts when meant off.
     - serious
     - run and runb ports on runt_btro_cell, driven from a control rail of
       EN less one threshold (0.84 to 1.18 V), with the hold devices in the
       half's own wells.
     - reg rows; `make oneoff-r3` (VIN 0.40 V, start-up, two RUN holds, EN
       low; 1.98 V between terminals, 0.3 V forward)
     - Fails. Of 328 devices, the comparator's output stage sees up to
       2.17 V when VOUT overshoots to 1.95 V, the control block's delay
       discharge pfet forward-biases its n-well by 1.05 V when EN falls, and
       pump and ring-inverter source and drain junctions reach 0.5 to 0.72 V
       forward during transfers. The ring inverters' forward body bias equals
       VIN by design, at the limit at 0.30 V and over it at 0.40 V. ss_cold at
       0.25 V was not run.
   * - R4
     - Too little capability at ss_cold, VIN 0.25 V: the ring never stops.
     - serious
     - Capability budget with 25 % margin, banks A and B of 3 pF.
     - rows reg_l_min, reg_h25_min, pce_range_l at ss_cold
     - Open and worse than the case: at ss_cold the ring does not start at
       VIN 0.25 or 0.30 V. At tt, 2 uA at 0.30 V tops out at 1.37 V and open
       loop gives 1.52 V against 1.85 V.
   * - R5
     - Restart too slow for the undershoot at 2 uA.
     - serious
     - First-stage idle of 60 nA or more, hysteresis about 15 mV, restart
       latency of 450 ns.
     - rows reg_h_min, reg_mc_min_030
     - Open. The comparator restarts in 550 to 950 ns (block runs while
       designing), VOUT falls to 1.643 V at ff_hot 0.30 V 2 uA, and tt at
       2 uA does not regulate.
   * - R6
     - A start-up bench with TAP forced high cannot see a false stop.
     - serious
     - compstart from zero bias with two passes, through the real divider
       and with TAP forced, at 1 V/us and 1 mV/us.
     - rows comp_startup, comp_startup_trip
     - comp_startup met (worst 1.338 V at ss_cold). comp_startup_trip missed
       on the 1 V/us ramp (1.874 V at ff_hot, first cut 1.936 V at tt) from the
       comparator latency; the
       1 mV/us ramp gives 1.792 to 1.799 V and no early stop.
   * - m1
     - Open loop puts about 2.7 V on the VOUT-powered blocks.
     - minor
     - A test-only condition, stated in the datasheet with its worst device
       voltage.
     - openloop at ff_hot
     - Open loop reaches 1.99 V at ff_hot with 2 uA in this design. The worst
       device voltage of that run was not extracted.
   * - m2
     - A load resistor is undefined at zero load and draws 1.89 uA at 1.70 V.
     - minor
     - Current-sink loads that saturate below 0.1 V, none at zero load.
     - every bench with a load
     - Done.
   * - m3
     - Core MIM under-counted.
     - minor
     - Counted at the new sizes.
     - datasheet, section 4
     - The core now holds 221 pF of MIM, twice the 110 pF of the plan,
       because the ring needs 6 pF ring capacitors and separate drive
       triplers.
   * - m4
     - The ring's cold start at ss_cold runs on subthreshold current.
     - minor
     - Ring at full swing within 20 us of RUN at ss_cold, 0.25 V.
     - startup_t90 at ss_cold
     - Open: the ring does not start at ss_cold.
   * - m5
     - A pump stage's p-well rises before its DNW when EN rises.
     - minor
     - The DNW of each stage sits at the higher of lo and hi through two
       cross-coupled pfets, with 2 pF from hi to ground.
     - `make oneoff-r3`; block runs while designing
     - At tt the well selector holds the DNW above the p-well. The block
       runs showed 0.36 V forward at ss_cold, VIN 0.40 V, with clocks held
       at full swing before RUN, which is open.
   * - N1
     - Re-enable with VOUT still at 1.80 V: the comparator restarts from
       zero bias after RUN, so the pump can drive VOUT towards 4 V.
     - serious
     - en port on runt_comp and runt_div, start-up on en rising as well as on
       VOUT's ramp; RUN follows EN after about 1 us.
     - the project's own row reenable_max (reenable bench: start-up, EN low
       from 30 to 50 us, highest VOUT from 50 to 70 us, VIN 0.40 V, range H)
     - First cut: 1.915 V at ff_hot. With the re-enable latch (P3), last
       whole run: met at 1.876 V (tt), 1.853 V (ss_cold) and 1.893 V
       (ff_hot). The lowest VOUT after the re-enable is open (reenable_min,
       see P3).
   * - N2
     - The first overshoot after enable at VIN 0.40 V is excluded from every
       row.
     - serious
     - reg measures vout_max over the whole run from EN rising; vout_min and
       the averages stay on settled cycles.
     - rows reg_h_max, reg_l_max, reg_mc_max
     - Fixed in the measurement; the rows are missed (see R1).
   * - N3
     - Forcing a fixed state at each stop adds up to three pump packets
       after RUN falls.
     - serious
     - Suggested: stop freezes each cell, and only EN low forces the start
       state.
     - rows reg_h_max, reg_mc_max; reg's after_stop_mv (rise of VOUT
       after stop rises, against 15 mV)
     - Stop no longer forces the start state: hold opens a pass pair in
       every phase line and the ring freezes where it is (Q3). The rise
       after stop is still over 15 mV at VIN 0.40 V (20 to 30 mV at ff_hot,
       first cut 9 mV), because the edges launched within the stop path
       land after it, so stop_freeze stays in the open list (see Q1).

3. Findings on the first cut and the revised plan
=================================================

The cases of the second to fourth rounds are listed below. P5 (the
capability budget at ss_cold, VIN 0.25 V) is covered by the rows reg_l_min
and reg_h25_min, which stay open (section 9 of the datasheet).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 18 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - S1
     - The ring collapses to 1.7 VIN and 1.7 MHz at tt and barely runs at
       ss_cold.
     - serious
     - Rebuilt cell: one Cbp/Cbn pair a half (28.8 pF each) on split bottom
       plates, nfet final pulls, no capacitor from a rail to another net,
       no forward well bias, a 19 kohm poly after the keeper node.
     - ring bench (swing_vin, residue_mv) at every corner; openloop;
       function; startup_t90
     - Ring bench, last whole run: swing_vin 2.68 (ss_cold) and 2.67
       (ff_hot) at 0.74 and 4.53 MHz, residue 11 to 15 mV; the tt run
       stopped with timestep too small.
       function met at every corner (worst 1.783 V, ss_cold). Open loop
       at 2 uA: 2.272 V tt, 2.154 V ff_hot, 0.004 V ss_cold (pending).
   * - S2
     - The replica drivers had bootstrap capacitors of their own.
     - serious
     - D1 and D2 share each half's pair; bank B keeps its own pair.
     - reading runt_btro_cell; every reg row at VIN 0.25 V
     - Done in the schematic. VIN 0.25 V regulates only at tt with no
       load (reg_h25_min, pending).
   * - S3
     - EN was a hidden supply (8.4 uA at tt).
     - serious
     - EN and RANGE drive gates only; the start one-shot charges once from
       EN; hold comes from VOUT; pin_uw and pce_pct count every pin.
     - row en_current (own, 10 nA); reg's pin_uw
     - en_current met: 0.98 nA worst (ff_hot), after a 370 kohm gate line
       into S_A and S_B took it from 14 nA. idle_pin counts every pin:
       2.07 uW (range L, tt).
   * - S4
     - The divider lagged (capacitive ratio 0.284 against 1/3), so TAP
       trailed VOUT by up to 103 mV after start-up.
     - serious
     - C1 and C2 of runt_div sized for a capacitive ratio of 1/3 with the
       comparator's input as load (C1 1.30 pF); no lead is credited.
     - divstep bench, the project's own row divider_lag (5 mV) at every
       corner and at the crossings; reg_h_max, comp_startup_trip
     - divider_lag met: 3.34 mV worst in the last whole run, 3.7 mV worst
       at the crossings. The tap now follows a 150 mV step within 0.329 to
       0.336 of it. The overshoot that S4 caused is now set by the
       comparator's stop path (P2).
   * - S5
     - Slow restart: 1.2 to 3.6 us from TAP falling to the first ring edge,
       90 to 130 mV below the lower trip at 2 uA.
     - serious
     - Second stage with a pull-up strong while stopped and a tail boost
       while running; hold opens the phase lines, so the first edge after
       hold is at full swing. A slope-driven restart was tried and dropped
       (see the design failures, 1.11).
     - rows reg_h_min, reg_mc_min_030
     - Open. The restart takes 600 to 660 ns against 400 ns, and VOUT falls
       to 1.688 V at ff_hot, VIN 0.40 V, 2 uA. At ss_cold, VIN 0.30 V, the
       pump does not carry 2 uA, so reg_h_min has no cycle there.
   * - S6
     - The stopped pump and the disabled circuit drain VOUT.
     - serious
     - Output switch opened by EN low, with its well on the higher side;
       pump pfets of L 0.8 um whose wells follow the higher of their drains;
       bank B's clock pfets of L 0.5 um.
     - row off_iout (own, 20 nA at ff_hot); `make oneoff-backflow`
     - off_iout met: 4.4 nA at ff_hot. The charge flowing back from
       VOUT_P through the held pump at ff_hot, VIN 0.40 V is 68 nA in range
       H and 61 nA in range L (budget 100 nA; first cut 0.7 to 0.9 uA).
   * - S7
     - Overstress: stop at 2.11 V, a delay pfet's well 1 V forward.
     - serious
     - hold is a follower of stop at about 1.1 to 1.4 V; no delay device has
       its well on a node that can fall below its drain; the output switch
       gate is charged from VOUT.
     - `make oneoff-r3` at ff_hot VIN 0.40 V and ss_cold VIN 0.25 V; `make
       oneoff-abuse`
     - Open, see section 4.
   * - S8
     - Figures that were not what they said.
     - serious
     - Reverse charge split by the sign of each switch's drain-source
       voltage; reenable prints only from a charged VOUT and prints
       vout_min; every post checks the simulated length; off is a
       transient; openloop judges its own drift.
     - tests/test_measure.py (known answers in both directions, both
       orders, short and garbled runs)
     - Done: 42 cases pass.
   * - S9
     - The schematics were written by scripts kept in the project.
     - serious
     - tools/schgen and `make schematics` removed. The ring, bank B and
       control sheets were rewritten as xschem text by hand, with titled
       groups, wires within groups and notes beside unusual sizes; the
       second half of each cell is a copy of the first, moved down, with its
       nets renamed. They were netlisted by xschem but not opened in its
       editor.
     - reading the .sch files
     - Done for runt_btro_cell, runt_bankb_cell and runt_ctrl. The
       comparator, divider and pump sheets keep their first layout, with
       labels only and no wires.
   * - P1
     - A start from exact symmetry stays in common mode.
     - serious
     - The start state forces every cell's outputs to VIN_A and GND and
       charges both capacitors of every half; its falling edge kicks the
       plates.
     - `make oneoff-r2` at every corner; startup_t90
     - `make oneoff-r2` from all nodes at 0 with no mismatch: |P3+ - P3-|
       reaches 2.4 VIN 0.07 (tt) and 0.76 (ss_cold) ring cycles after start
       falls, and runs at 2.71 and 2.70 VIN; the ff_hot run stopped with
       timestep too small at EN (open). `make oneoff-dcstart` with EN tied
       high: full swing 124 us after VIN has settled at tt; no start within
       the run at ss_cold, where only the release kick starts the ring.
       Both were run with the hold gate's wire load (design failures,
       4.16).
   * - P2
     - A divider lead cannot cancel the comparator's latency in a burst.
     - serious
     - No lead is credited. Overshoot is judged over the whole run from EN
       rising and on every steady cycle.
     - rows reg_h_max, reg_l_max, reg_mc_max
     - Open. At ff_hot, VIN 0.40 V, 2 uA, VOUT rises about 0.8 mV/ns while
       the ring runs, stop rises at 1.881 V about 105 ns after the crossing,
       and VOUT peaks at 1.901 V. The worst mismatch sample peaks at 1.918 V.
   * - P3
     - A re-enable with VOUT charged runs the pump before the comparator is
       awake.
     - serious
     - A latch in runt_ctrl, powered from VOUT with no static current, set
       while EN is low with VOUT valid and cleared by the comparator's new
       ready output, holds the ring. The output switch closes only once
       VOUT_P has caught up with VOUT.
     - the project's own row reenable_max; reenable_min (pending)
     - reenable_max met: 1.876 V tt, 1.853 V ss_cold, 1.893 V ff_hot.
       reenable_min open: VOUT falls to 1.59 V at tt and 1.55 V at ff_hot,
       from about 2 pC that the comparator and divider take from VOUT when
       EN falls and rises (design failures, 4.14).
   * - P4
     - Pfets cannot finish a pull to GND.
     - serious
     - Every bottom plate and N_bn ends its pull through an nfet on the
       positive phase; pfets only assist.
     - ring bench residue_mv
     - residue_mv 11.1 (tt), 11.6 (ss_cold) and 11.8 (ff_hot) in the last
       whole run.
   * - Q1
     - A frequency clamp does not shrink a packet, so two packets land in
       the stop path at the strongest point.
     - serious
     - No clamp. hold freezes every phase line within one edge, and the
       ring bench prints packet_mv. Rotated sub-chains were not built.
     - ring bench packet_mv; reg's after_stop_mv; rows reg_h_max,
       reg_l_max, reg_mc_max
     - Open. packet_mv 19.4 mV (ss_cold) and 5.8 mV (ff_hot); the tt ring run
       stopped.
       VOUT rises by up to 30 mV after stop at ff_hot, VIN 0.40 V, against
       15 mV, so the case of the packets after stop (N3) stays open
       (stop_freeze in the open list).
   * - Q2
     - A series resistor in D1 breaks the keeper's ratio across corners.
     - serious
     - The clamp is a poly after the keeper node, never in D1.
     - function at every corner; `make crossings`
     - function met at every corner. At the crossings the ring runs at
       2.64 to 2.75 VIN except at ff 0 C, where the ring run stopped with
       timestep too small, and at ff_hot, VIN 0.25 V, where it collapses
       (section 4).
   * - Q3
     - One port cannot both freeze the ring and force the start state.
     - serious
     - Separate start and hold ports; hold opens the phase lines, and a
       weak latch on the receiving cell's own rails holds each input.
     - ring harness with hold (run while designing); reg rows
     - No phase edge in 6 us of hold at tt, ss_cold and ff_hot, and the
       first edge after hold is at full swing. reg at every corner cycles
       cleanly (function met).
   * - Q4
     - The re-enable latch could deadlock with VOUT drained below V_VALID.
     - serious
     - The latch holds only while VOUT is above the comparator's valid
       level (1.13 to 1.19 V); below it, the cold-start path.
     - `make oneoff-reenable` (VOUT at 1.3 and 0.8 V, 0 and 1 uA, tt and
       ss_cold), run with the hold gate's wire load (design failures,
       4.16)
     - Open. From 1.3 V, with and without 1 uA, and from 0.8 V with no
       load, the circuit restarts and regulates at 1.74 to 1.84 V at tt
       and ss_cold. From 0.8 V with 1 uA, VOUT ends at 0 at ss_cold: the
       comparator reports ready at 0.89 V with its second stage unbiased,
       stop rises, and hold and the output switch do not recover below
       1 V (design failures, 4.17; reenable_fallen in the open list). That
       case at tt stopped with timestep too small.
   * - Q5
     - The one-shot re-arms slowly after a short EN pulse.
     - serious
     - A diode from the delay node into EN, and three stages for a sharp
       start edge.
     - `make oneoff-enpulse` (0.2, 2 and 20 us low, tt and ss_cold)
     - Each rise after 0.2, 2 and 20 us low asserts start again, for 0.38
       to 0.91 us, and the ring is at full swing 0.04 to 0.07 us (tt) and
       0.24 to 0.64 us (ss_cold) after start falls (run with the hold
       gate's wire load, design failures 4.16).

The start from a DC point with EN tied high is reported in the row P1.

4. Crossings, pins' abuse and device voltages
=============================================

The short benches were run once at the crossings of the specification's
ranges with `make crossings`: ss transistors at 70 C (ss_hot), ff at 0 C
(ff_cold), ss with res/cap low (ss_rclow), ff with res/cap high (ff_rchigh),
each at VIN 0.30 V, and ff_hot at VIN 0.25 V. The crossings run outside CI;
the results below are from that run on the schematic, with the netlist
of this release.

==========  ===========  ===============  =================  ===========  ==================
Crossing    divider_lag  compstart stop   ring fosc, swing   startup t90  reg, 0.30 V, 1 uA
            (mV)         1 V/us (V)       (MHz, VIN)         (us)         (V)
==========  ===========  ===============  =================  ===========  ==================
ss_hot      3.7          1.746 (miss)     2.01, 2.75         14.0         1.731 to 1.830
ff_cold     2.3          1.833            stopped (1)        8.3          stopped (1)
ss_rclow    1.6          1.857 (miss)     0.77, 2.64         36.7         two cycles (2)
ff_rchigh   2.7          1.767            4.07, 2.70         7.6          1.711 to 1.838
ff_hot 025  -            -                collapses (3)      57.8         no cycle (3)
==========  ===========  ===============  =================  ===========  ==================

(1) The transient stopped with timestep too small. (2) At ss with
high-value capacitors and low-value resistors the pump recharged VOUT so
slowly that only two whole cycles fitted in 100 us, so the bench printed
nothing. (3) At ff_hot, VIN 0.25 V the ring collapses to about 1.6 VIN
after the start kick, start-up to 1.62 V takes 57.8 us against 60 us, and
regulation shows no cycle.

The comparator's first stop on the 1 V/us ramp is outside 1.75 to 1.85 V at
ss_hot and ss_rclow, as it is at ff_hot on the lock's corners
(comp_startup_trip), and comes from the same stop path. On the 1 mV/us ramp
every crossing stops at 1.790 to 1.799 V. These cases are listed in the open
list (crossings) rather than kept as new rows, because the rows they would
add are already open at the lock's corners.

The pins' abuse was run once at tt with `make oneoff-abuse`, which also
checks every device against 1.98 V between terminals and 0.3 V forward,
with the netlist of this release. VOUT must stay within 1.70 to 1.90 V.

======================================  ================  =======================================
Case                                    VOUT (V)          Devices
======================================  ================  =======================================
RANGE switched both ways in regulation  1.748 to 1.840    every device within its rating
VIN stepped from 0.25 to 0.40 V         1.766 to 1.889    comparator output pfet 2.49 V once
                                                          (miss)
VIN at 0.45 V                           up to 1.919       ring D2 pfets and bank B MN1 0.41 V
                                        (miss)            forward (miss)
======================================  ================  =======================================

The device-voltage one-off, `make oneoff-r3`, runs start-up, two holds and
EN falling with VOUT charged, on the final loop with the re-enable latch.
At ss_cold, VIN 0.25 V, every pair of terminals stays at or under 1.66 V,
but the start stage's well is 0.64 V forward, because VOUT never rises there
to power its clamp. At ff_hot, VIN 0.40 V, the hold gate of runt_ctrl sees
2.92 V, because a stack node with no wire load floats to -0.35 V when EN
falls (design failures, 4.16), the output switch's gate logic 2.10 V when
EN falls with VOUT at 1.87 V, the start stage 2.03 V and the comparator's
mirror 2.04 V. Every EN-gated device sees EN's own 1.98 V. The start
stage's well is 0.45 V forward, bank B's MN1 0.37 V and the ring's hold
gates and weak latch 0.32 V. The pump stages stay within 0.3 V at both
corners. Both corners stay open (device_voltage in the
open list).

