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
signoff/runt.toml` and from `make oneoff-r2`, `make oneoff-enpulse`, `make
oneoff-dcstart` and `make oneoff-r3`. Section 2 keeps the first cut's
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
     - comp_startup met (worst 1.367 V at ss_cold). comp_startup_trip missed
       on the 1 V/us ramp (1.936 V at tt) from the comparator latency; the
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
     - First cut: 1.915 V at ff_hot. Rebuilt circuit, last whole run: met
       at 1.899 V (tt and ff_hot), 1 mV inside the limit and 1.905 V in a
       run before the start edge was sharpened. VOUT falls to 0.79 V (tt)
       when the output switch closes on the discharged pump side (open,
       reenable_min); the re-enable latch is not built.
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
     - rows reg_h_max, reg_mc_max
     - Fixed with the rebuilt ring: hold opens a pass pair in every phase
       line and the ring freezes where it is (see S7 and Q3 in section 3).

3. Findings on the first cut and the revised plan
=================================================

The cases of the second to fourth rounds that this work covers are listed
below. P2, P3, P5, Q1, Q4, S4 and S5 concern the comparator, the divider and
the re-enable latch, which are the next piece of work.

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
     - Ring bench, last whole run: swing_vin 2.77 (tt), 2.72 (ss_cold) and
       2.63 (ff_hot) at 2.56, 0.84 and 4.63 MHz, residue 11 to 12 mV.
       function met at every corner (worst 1.776 V, ff_hot). Open loop at
       2 uA: 2.337 V tt, 2.130 V ff_hot, ss_cold not settled (pending).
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
     - en_current met: 1.0 nA worst (ff_hot), after a 370 kohm gate line
       into S_A and S_B took it from 14 nA. idle_pin counts every pin:
       2.30 uW (range L, tt).
   * - S6
     - The stopped pump and the disabled circuit drain VOUT.
     - serious
     - Output switch opened by EN low, with its well on the higher side.
     - row off_iout (own, 20 nA at ff_hot); ring harness in hold
     - off_iout met: 2.6 nA at ff_hot (200 nA before the well selectors
       were standard pfets). Back-flow through the held pump is still about
       1.1 uA at ff_hot, VIN 0.40 V (pending, held_pump_backflow).
   * - S7
     - Overstress: stop at 2.11 V, a delay pfet's well 1 V forward.
     - serious
     - hold is a follower of stop at about 1.1 to 1.4 V; no delay device has
       its well on a node that can fall below its drain.
     - `make oneoff-r3` at ff_hot VIN 0.40 V and ss_cold VIN 0.25 V
     - Fails. ff_hot VIN 0.40 V: 2.07 V gate to body on the output switch
       and its gate inverter while VOUT_P overshoots, 2.04 V on the start
       stage, pump p-wells 0.58 V forward during transfers, EN-gated devices
       at 1.982 V from EN's 1.98 V. ss_cold VIN 0.25 V: every pair under
       1.68 V, pump p-wells 0.60 V forward (pending, device_voltage).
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
       reaches 2.4 VIN 0.07 (tt), 0.78 (ss_cold) and 0.09 (ff_hot) ring
       cycles after start falls, and runs at 2.65, 2.69 and 2.43 VIN.
       `make oneoff-dcstart` with EN tied high: full swing 126 us after VIN
       has settled at tt; no start within 135 us at ss_cold, where only the
       release kick starts the ring.
   * - P4
     - Pfets cannot finish a pull to GND.
     - serious
     - Every bottom plate and N_bn ends its pull through an nfet on the
       positive phase; pfets only assist.
     - ring bench residue_mv
     - residue_mv 11.1 (tt), 11.6 (ss_cold) and 11.8 (ff_hot) in the last
       whole run.
   * - Q2
     - A series resistor in D1 breaks the keeper's ratio across corners.
     - serious
     - The clamp is a poly after the keeper node, never in D1.
     - function at every corner
     - function met at every corner. The crossings were not run
       (pending).
   * - Q3
     - One port cannot both freeze the ring and force the start state.
     - serious
     - Separate start and hold ports; hold opens the phase lines, and a
       weak latch on the receiving cell's own rails holds each input.
     - ring harness with hold (run while designing); reg rows
     - No phase edge in 6 us of hold at tt, ss_cold and ff_hot, and the
       first edge after hold is at full swing. reg at every corner cycles
       cleanly (function met).
   * - Q5
     - The one-shot re-arms slowly after a short EN pulse.
     - serious
     - A diode from the delay node into EN, and three stages for a sharp
       start edge.
     - `make oneoff-enpulse` (0.2, 2 and 20 us low, tt and ss_cold)
     - Each rise after 0.2, 2 and 20 us low asserts start again, for 0.26
       to 0.91 us, and the ring is at full swing 0.03 us (tt) and 0.22 to
       0.27 us (ss_cold) after start falls.

The device-voltage one-off and the start from a DC point with EN tied high
are reported in the rows S7 and P1.
