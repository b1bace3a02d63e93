.. --------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. --------------------------------------------------------------------------

=====================
RUNT design failures
=====================

Each entry is one failure met while the blocks were designed, with its cause
and its fix, or its status where it is still open. The runs named here are
scratch runs made while designing, at the corner given, and were not kept.
Entries 2.1 to 2.10 and 4.1 to 4.5 belong to the first ring cell and control
block, which the ring of section 2.11 and the control block of 4.6 replaced.

1. Comparator and divider
=========================

1.1 Input pair of regular pfet
   A pfet_01v8 pair at the 0.60 V common mode needs about 0.9 V of gate drive
   for 20 nA, so the comparator only worked above VOUT 1.6 V. The input pair
   is nfet_01v8 with a pfet mirror.

1.2 Divider tap lagging
   Three equal res_high_po units let the poly capacitance of the middle node
   hold the tap back by 6 % on fast ramps, and the first stop came at 1.85 to
   1.92 V at 1 V/us. The divider is two resistors, the upper one over an
   n-well tied to VOUT, so its poly capacitance no longer loads the tap.

1.3 Divider switch pole
   A 1 um enable switch in series with the lower capacitor made a pole near
   10 MHz. The switch is 8 um wide.

1.4 Cascoded input pair starving
   Self-biased cascodes on the input pair starved it below VOUT 1.75 V, so
   stop asserted at 1.77 V with TAP forced high. The cascodes were removed.

1.5 Output clamp current
   The clamp on the high-impedance node returned to the bias ground, the
   mirror current flowed through it and the idle current reached 270 nA. The
   clamp returns into the tail node.

1.6 Short second-stage load
   The pfet load of the second stage at L 0.5 um carried 100 nA instead of
   20 nA. It is L 1 um.

1.7 Supply-valid detector left mid-rail
   Pfets of 0.42 um and 0.84 um in the detector's ratio mismatched by narrow
   width effects, left a node mid-rail at ss_cold and drew 380 nA through the
   following gate. The ratio is made of equal 1 um devices.

1.8 Late supply mask
   The replica input ran at six times the current density of the main pair,
   so the mask opened at 1.65 V at ss_cold. The replica is 4 um wide.

1.9 Offset of the pfet mirror
   A W 2 L 2 mirror gave 36 mV of 3 sigma offset at VOUT over ten mismatch
   samples. The mirror is W 4 L 4, which gives about 21 mV.

1.10 Divider held through a top switch
   A pfet switch at the top of the divider let the floating nodes equalise
   through the resistors while EN was low, and the tap moved by 190 mV in
   20 us. It was removed.

1.11 Comparator latency (open)
   A continuous comparator biased at 0.3 uA with an 8 mV offset budget
   integrates its overdrive on about 15 fF, so TAP crossing to stop takes 140
   to 250 ns against the 20 ns budget, and restart takes 550 to 950 ns against
   450 ns. The divider lead covers the first approach only. On the rebuilt
   ring the comparator alone (20 pF, VOUT from a source) takes 108 to 166 ns
   from TAP crossing to stop at 1 to 2.5 mV/ns and 600 to 660 ns to restart
   in a real regulation cycle.

   A slope sensor (200 fF from VOUT) feeding the mirror node, leading the
   restart on a droop and the stop on a rise, a tail boost held 2 us after
   each stop, and the start-up kick taken off the bias once ready brought
   the restart to 250 to 315 ns and the stop path to 97 to 156 ns. The
   lowest VOUT at ff_hot, 0.30 V, 2 uA rose from 1.693 to 1.718 V, but the
   highest at 0.40 V, 1 uA went from 1.898 to 1.918 V and the re-enable
   maximum at tt from 1.854 to 1.883 V. Ten subsets and variants were run
   against the same pump and control (the kick change alone, the droop lead
   alone, gated leads, hold lengths of 1 and 2 us, a hold only while VOUT
   droops, thresholds on the lead, the hysteresis sink at L 6, 8 and 12 um).
   Every one that raised the lowest VOUT also put the highest at 0.40 V,
   1 uA over 1.90 V: the stop path itself stayed at 105 to 108 ns, and the
   earlier restart moved the ring's phase so that a whole pump transfer
   (13 to 15 mV against 7.6 mV) landed as hold rose. None was kept. Node a
   falling to about 0.15 V at each restart sets most of the stop latency,
   and a floor on it is the next candidate.

   The floor was tried next: a copy of M18 fed a fraction of M19's current
   sets a level just under M18's trip, switched onto node a while the ring
   runs, with a diode from a to ground while stopped and a limited pull on
   a once b rises. With a quarter of M19's current the stop path fell to
   45 to 60 ns, the highest VOUT at ff_hot, 0.40 V, 2 uA to 1.866 V and the
   lowest rose to 1.736 V, but at ff_hot the floor reached the trip, the
   comparator drew 13 uA while the ring ran, and stop rose before TAP
   reached VREF. A seventh of the current gave 1.893 V at 0.40 V with no
   load and a first stop of 1.868 V on the 1 V/us ramp; a fourteenth gave
   the latency back (105 to 115 ns). Nine of twenty whole-circuit runs of
   these variants stopped with timestep too small. None was kept.

1.12 Divider lagging on fast steps
   The divstep bench (VOUT stepped by 150 mV in 10 ns, the comparator as
   load) showed that a step moved the tap by only 0.313 to 0.322 of the step
   over the corners, so the tap lagged by up to 9.5 mV and recovered over
   about 20 us. The sheet had claimed a lead. C1 went from 1.19 to 1.30 pF:
   0.329 to 0.336 of the step and at most 3.3 mV of error. Halving both
   capacitors to cut the charge they take at each enable was tried and
   dropped, because the resistors' own capacitance then spread the ratio to
   0.324 to 0.337 (5.6 mV at ss_cold).

2. Ring cell
============

2.1 Weak lvt NMOS at low gate drive
   At L 0.35 um the nfet_01v8_lvt carries 1.7 nA/um at Vgs 0.30 V, about 200
   times less than the pfet_01v8_lvt at the same drive. Every pull-down of
   the cell (D1, Mn1, the bottom-plate inverters) needs a gate swing of 2 VIN
   or more, so with the phases short of full swing the NMOS starve and the
   ring dies. Partly fixed by 2.6 and 2.8. Open at ss_cold, where the ring
   does not start.

2.2 N_bn kicked up at power-up
   VIN_A rising lifts every Cbn bottom plate and pushes N_bn to about +VIN,
   where Mn1 with VIN on its gate cannot pull it back. An nfet on each N_bn,
   gated by RUNB, holds it at ground while the ring is held, and
   cross-coupled pfet clamps pull each N_bn pair down while running.

2.3 Charge injection from hold devices
   Series cut devices in D1, gated by RUN, injected their gate charge into the
   floating N_bn and bottom-plate pair at release and lifted both by 0.3 V.
   The hold forces the outputs instead and uses no series device.

2.4 Ring drifting into common mode
   With keepers of 0.42/1, 2/4 and 4/8 um the two halves of the ring drifted
   into phase, because rising (pfet) edges led falling (nfet) edges and the
   boost collapsed. The keeper is 6/12 um.

2.5 Well diode slowing the simulation
   The kit's pw2dn diode model carries a series resistance of 900 pohm and
   made transients twenty times slower. The p-well bias is read from the
   terminal voltages instead, and only the DNW-to-substrate diode is
   modelled.

2.6 Pump charge on the ring rails
   With D1 and D2 on one pair of bootstrap capacitors, an empty pump pulled
   every clock back to about VIN swing and the ring stopped. Each half now
   holds a ring tripler for D1 and a separate drive tripler for D2, so the
   pump charge never reaches the ring rails.

2.7 Charge sharing on the phases
   The high level of a phase is about (2 VIN Cb - VIN Cload) / (Cb + Cload).
   With 3 pF ring capacitors and about 0.5 pF of gate on each phase, every
   sizing tried decayed within ten cycles. The ring capacitors are 6 pF.

2.8 Bottom plate stopping above ground
   The nfet pull-down of the ring bottom plate sees only the phase high level
   and stopped the plate at 0.12 to 0.17 V. The bottom-plate inverters are
   wider and forward-biased by VIN (p-well on VIN_A, n-well on GND). Open:
   that bias is at the 0.3 V limit at VIN 0.30 V and over it at 0.40 V.

2.9 Kick start and hold entry
   Without a kick the ring ran a few boosted edges after release and then
   decayed. MIM capacitors from RUN and RUNB to the ring rails kick them at
   release. Open: at hold entry the same capacitors pull N_bp to -0.08 V and
   lift N_bn to +0.28 V for a few hundred ns.

2.10 Bank B floating with VIN_B off
   With S_B open, bank B is driven by the ring phases through its pfets and
   VIN_B floats to 0.17 V. Open.

2.11 Ring rebuilt on one bootstrap pair a half
   The first cell needed separate drive triplers, kick capacitors on the
   rails and a forward body bias of VIN to run at all, and it never ran at
   ss_cold. Three cells were built in parallel on the technique's structure
   (D1 and D2 on one Cbp/Cbn pair, precharge on In+, nfet final pulls on the
   positive phase) and each was run on its own ring, bank B and six pump
   stages, with VOUT held at 1.80 V by a source (delivered current) or on
   20 pF with a 1 uA sink from 0 V (start-up). The table below gives their
   best sizes. Loss is the input power less 1.80 V times the delivered
   current, per ring cycle.

   .. list-table::
      :header-rows: 1

      * - Cell
        - tt, VIN 0.30 V
        - ss_cold, 0.30 V
        - ss_cold, 0.25 V
        - ff_hot, 0.40 V
        - MIM
      * - A: plate and Mn1 nfets with a forward body bias held at 0.7 VIN
          by poly dividers, D1 behind a slow pre-driver, start kick
        - 2.37 MHz, 2.65 VIN, 7.4 uA, 7.5 pJ
        - 0.78 MHz, 2.78 VIN, 2.0 uA, 10.1 pJ
        - 0.11 MHz, 2.61 VIN, no current
        - 9.6 MHz, 2.41 VIN, 42 uA, 20.1 pJ
        - 726 pF
      * - B: one plate under each capacitor, 100 kohm poly after the keeper
          node with a latch at its far end, start kick
        - 2.58 MHz, 2.66 VIN, 4.6 uA, 4.9 pJ
        - 1.29 MHz, 2.52 VIN, 2.1 uA, 4.3 pJ
        - decays from 1.94 to 1.3 VIN
        - 5.1 MHz, 2.55 VIN, 13.6 uA, 17.0 pJ
        - 724 pF
      * - C: D1 and keeper as stacks of four 1 um devices, kick capacitor
          on the output, no clamp
        - 1.35 MHz, 2.59 VIN, 4.5 uA, 7.6 pJ
        - 0.53 MHz, 2.72 VIN, 0.17 uA, 14.6 pJ
        - decays to about 2 VIN
        - 3.65 MHz, 2.37 VIN, 19.3 uA, 22.6 pJ
        - 651 pF
      * - Kept: B with a 20 um res_high_po clamp, hold gates and the hold
          latches of 2.12
        - 2.38 MHz, 2.69 VIN, 4.4 uA, 5.4 pJ
        - 0.82 MHz, 2.70 VIN, 1.8 uA, 5.8 pJ
        - 0.24 MHz, 2.65 VIN, 0.17 uA
        - 7.0 MHz, 2.53 VIN, 18.9 uA, 16.1 pJ
        - 724 pF

   B held the swing at every corner at VIN 0.30 V with the least energy per
   cycle, so it was kept. Its poly was res_xhigh_po, which the kit notes
   advise against, and is res_high_po in the kept cell. The table's cells
   all have 1.5 pF flying caps; the kept cell's were then raised to 2.2 pF,
   which gives 2.09 uA into 1.80 V at ss_cold, 0.30 V and 2.47 VIN at
   ff_hot, 0.40 V, with 732 pF of MIM in the core.

2.12 Ring not frozen by hold
   A hold that opens a pass pair in the phase line after the clamp left the
   far-end latch of the sending cell holding the line. That latch runs on the
   sender's rails, which move again when the sender's own D1 completes the
   edge already in flight, and at ff_hot its lvt pfet (VIN of drive) flipped
   the held line: ten to twelve phase edges in 6 us of hold at VIN 0.30 and
   0.40 V. Moving the latch to the receiving cell's input held the ring but
   halved the frequency at ss_cold (VOUT 0.5 V after 60 us). Kept: the
   sender's latch pull-up is cut by hold, and a weak latch (0.42/1 um) on the
   receiver's rails holds the input. No edge in 6 us of hold at tt, ss_cold
   and ff_hot, and the ring restarts at full swing on the first edge.

2.13 Pass nfet leaking in hold
   The hold pass nfet's gate was pulled to GND in hold, which left it at VIN
   of gate drive against a line at -VIN. Its gate is now pulled to the
   half's own N_bn (MHD), so it is off with VGS of 0 or less.

2.14 Ring collapsing at ff_hot, VIN 0.25 V (open)
   At ff_hot and VIN 0.25 V the kept ring runs a few cycles after the start
   kick and then settles at 1.5 to 1.6 VIN and about 1 MHz with its bottom
   plates left 0.10 V above ground, and VOUT does not rise. Cell B fails the
   same way, while A and C run there (2.2 and 2.3 VIN). Changing the clamp
   (20 to 50 um), the kick pfets, the hold latches or Mp1 did not move it. The
   cause is not found yet.

2.15 Held pump draining VOUT at ff_hot
   With the ring held, about 1.1 uA flowed back from VOUT_P at ff_hot, VIN
   0.40 V, against a budget of 100 nA. Probes on every pump terminal found
   two paths. In each frozen stage one lvt pfet and the DNW selector sat at
   VGS 0 with the stage voltage across them, leaking 39 nA/um, and the
   current ran down the chain into VIN_A and VIN_B (into GND through bank B
   in range L). Once that was cut, each boosted N_bp rail drooped about
   29 mV/us through its off precharge pfet, the pump clock followed through
   D2, and VOUT refilled the top stage. The pump pfets are now L 0.8 um (W 20
   to keep their drive, W 8 let the drain run 0.34 V past its n-well), the
   DNW selectors L 0.8 um, bank B's precharge pfets L 0.5 um, and the ring's
   precharge pfets L 0.4 um W 40. `make oneoff-backflow` gives 68 nA (range
   H) and 61 nA (range L) at ff_hot. The ring is about 10 % slower at
   ss_cold (0.75 against 0.84 MHz).

2.16 Wire loads missing on the ring rails (open)
   A last reading of the cell found no wire estimate on N_bp, N_bn, the
   phase line between the clamp and the hold gates, and the latch's supply
   node. With 10, 10, 2 and 1 fF added (and 10 fF on bank B's rails), the
   "timestep too small" stall of 5.9 moved onto the function runs at tt and
   ff_hot, so the estimates were taken out again until that stall is
   understood. The rails carry 28.8 pF of MIM each, so 10 fF is under 0.1 %
   of their load; the phase-line nodes are the ones that matter.

3. Pump stage
=============

3.1 P-well above its DNW at start-up
   With the DNW tied to hi, the p-well (lo) sat 0.68 to 0.70 V above it for
   about 0.3 us after the clocks started. Two cross-coupled pfets keep the
   DNW at the higher of lo and hi, and 2 pF from hi to ground keeps hi from
   going 0.40 V below ground. Open: 0.36 V at ss_cold, VIN 0.40 V, with the
   clocks held at full swing before RUN.

3.2 Pump junctions forward in start-up transfers
   Each stage output has 2 pF, and the next stage's flying caps drag it by
   about 0.5 V a half cycle at start-up, so a drain being refilled fell up
   to 0.56 to 0.70 V below a p-well tied to lo, and a pfet drain rose
   0.52 V above an n-well tied to hi (ff_hot, VIN 0.40 V). Each nfet now
   has its own p-well held at the lower of lo and its drain, and the two
   pfets share one n-well held at the highest of hi, x and y, each by a
   small selector pair. The worst pump junction is 0.27 V in the
   device-voltage and abuse one-offs. The cost (open): during a slow
   start the shared n-well sits up to 0.7 V above hi, startup_t90 at
   ss_cold went from 38 to 45 us, and open loop at ss_cold with 2 uA now
   collapses to 0.004 V, where the previous stage sagged to about 1.0 V.

3.3 Pump charge flowing back through the n-well selectors (open)
   The n-well selectors M12 and M14 of 3.2 have their gates on hi, so both
   conduct once a drain rises a threshold above hi, and x and y are shorted
   through the shared n-well. At ss_cold, VIN 0.30 V, with VOUT_P held at
   1.85 V, 0.62 pC a cycle flowed back out of the top stage of bank A and
   0.95 pC out of bank B's, against 0.84 and 1.28 pC forward, and in open
   loop a stage's output fell below its own input. With M12 and M14 gated by
   the opposite drain (y and x), the well follows the higher drain each half
   cycle with no path from x to y: the core alone gave 1.72 uA into 1.85 V
   at ss_cold instead of 0.40 uA, start-up at ss_cold took 40.3 us instead
   of 45.2 us, and the back-flow through a held pump at ff_hot, VIN 0.40 V
   was 72 nA in range H and 71 nA in range L. Its whole sign-off run stopped
   on the function row at ff_hot (VIN 0.30 V, 1 uA) with timestep too small
   at EN (5.9), so the change was taken back out and waits for that stall
   to be cured.

4. Control block
================

4.1 RUN spike at EN rising
   An inverter chain lagged its own supply, and RUN spiked to 1.6 V when EN
   rose. One inverting stage replaced the chain.

4.2 Floating stack node below ground
   A floating pfet stack node was pulled 0.7 V below ground when EN fell,
   which put 2.17 V across a device. The stack was removed, and so was a
   23 fF glitch capacitor that pushed another node to -0.2 V.

4.3 EN kicked by RANGE
   Switching RANGE while running kicked EN to 2.08 V through the switch
   channels. S_B is two series switches with the RANGE half on the VIN side
   and 150 kohm in the RANGE gate path.

4.4 RUN too high for the ring
   RUN at the EN level would put up to 2.38 V between a hold gate and a phase
   at -0.40 V. RUN and RUNB run on a rail one threshold below EN, and a first
   rail of two stacked diodes (EN / 2, 0.61 V at ss_cold) was too low and slow
   for the hold devices, so one diode and a long bleeder set it.

4.5 Delay discharge device forward-biased (open)
   The pfet that empties the RUN delay capacitor into EN when EN falls has its
   n-well on EN, and `make oneoff-r3` shows its junction 1.05 V forward at
   that moment.

4.6 Control rebuilt with no supply from EN
   The first block made a logic rail from EN and drove kick capacitors from
   it, so EN delivered 8.4 uA. The new block has S_A and S_B, an output
   switch, a start one-shot charged once by EN's rising edge, and hold as a
   source follower of stop from VOUT.

4.7 Held VOUT drained through the control block
   With EN low and VOUT held at 1.80 V, the first new block drew 37 nA from
   VOUT at ff_hot through hold buffers at L 0.15 um, and then 200 nA through
   the lvt well selectors of the output switch, since VOUT_P falls to about
   0.5 V with EN low. The buffers are L 0.5 um and the selectors standard
   pfets at L 1 um: 2.5 nA at ff_hot.

4.8 Output switch not closing at start-up
   A standard pfet switch conducts only with VOUT_P about 1 V above its gate,
   so at first VOUT lagged VOUT_P. It is kept, because an lvt switch leaks
   microamps from a held VOUT at ff_hot, and VOUT catches up once VOUT_P
   passes about 1 V.

4.9 hold floating while VOUT is absent
   hold is driven only from VOUT, so at cold start it floated, and the step
   of VIN_A at EN rising coupled it to 0.2 V. That turned each half's run
   pull-down half on, the ring collapsed into common mode and VOUT stayed at
   0.1 V with a 1 uA load. An nfet gated by start holds hold at 0 through
   the one-shot.

4.10 hold too high for the ring's gates
   hold at VOUT's level would put 2.3 V between a hold gate and a rail at
   -0.40 V. A source follower gives hold about 1.1 to 1.4 V.

4.11 EN current from ripple on the switch gates
   The VIN_A ripple of the ring edges couples into the gates of S_A and S_B,
   and the EN pin carried 14 nA of mean current at ff_hot in regulation. A
   370 kohm poly in the gate line brings it to 1.4 nA.

4.12 Start one-shot re-arming
   The discharge of the delay node into EN through a standard nfet left it at
   0.53 to 0.65 V, so after 0.2 us with EN low the next start pulse lasted
   only 0.19 to 0.25 us. With an lvt diode it lasts 0.34 us.

4.13 Start edge too slow for the release kick
   With one inverting stage after the RC delay, start fell over 0.5 us, the
   release kick moved the plates by a few tens of mV, and from all nodes at
   0 the ring crept for 14 us at ss_cold before it ran. A 0.2 us EN pulse
   then gave no start at all there. Three stages give start a fall of a few
   ns: full swing within one cycle at ss_cold, and start-up to 1.62 V in
   32 us instead of 47 us.

4.14 VOUT pulled down at re-enable (open)
   With EN low the ring ran down on the floating VIN_A, VOUT_P discharged,
   and when EN rose again the output switch joined the charged VOUT to the
   pump's flying capacitors: VOUT fell to 0.79 V at tt and 1.44 V at ff_hot.
   A latch powered from VOUT now holds the ring from EN falling until the
   comparator's ready, so VOUT_P stays charged, and the output switch closes
   only once a comparator enabled for the purpose finds VOUT_P at VOUT or
   above. The lowest VOUT after the re-enable is now 1.61 V at tt and
   1.55 V at ff_hot (VIN 0.40 V). The remaining loss is charge that VOUT
   itself supplies: about 45 mV as the comparator and control turn off when
   EN falls, about 90 mV within 50 ns of EN rising, when the divider's
   lower end is pulled to ground and C1 recharges, and about 70 mV while the
   comparator's bias starts and the start one-shot holds the ring. The
   divider's capacitors restore the tap by charge sharing after any off
   time, which is why they are kept.

4.15 Control devices at EN's and VOUT's levels
   The device-voltage one-off found 2.07 V between gate and body of the
   output switch and its gate inverter while VOUT_P overshot, and a start
   stage at 2.04 V. The switch gate is now charged from VOUT, the one-shot's
   discharge diode is W 4 so the delay node follows a falling EN, and the
   one-shot's middle node is held at 0 while EN is low. The start stage
   still sees 2.03 V when EN falls in 1 ns, and its well is 0.45 V forward
   at ff_hot and 0.64 V at ss_cold, VIN 0.25 V, where VOUT never rises to
   power the clamp (open, device_voltage).

4.16 Hold gate's stack node below ground (open)
   The device-voltage one-off on the loop with the re-enable latch found
   2.92 V between drain and gate of the latch's pfet in the hold gate. The
   node between the two series pfets of that gate has no wire load, and
   when EN falls and the latch sets, it is left floating and pushed to
   -0.35 V, where it stays. A 2 fF wire estimate on it, like every other
   internal node of the block, kept it between 0 and VOUT and brought the
   worst pair of that one-off to 2.08 V, but the whole sign-off run with it
   stopped on the function row at ss_cold with timestep too small (5.9),
   so it was taken back out.

4.17 Control below 1 V of VOUT (open)
   The re-enable one-off with VOUT fallen to 0.8 V and 1 uA of load at
   ss_cold ends with VOUT at 0. When EN rises with VOUT at 0.77 V, the pump
   lifts it to 0.89 V, where the comparator's valid detector already
   reports ready (the compstart bench finds 1.13 to 1.19 V on its ramp)
   while the comparator's second stage has too little bias to hold its
   output, so stop rises with TAP at 0.29 V. hold then stays at 0.38 V
   after stop falls, because its pull-down gate sees only VOUT, and the
   output switch, whose catch-up detector was armed while EN was low,
   cannot close below about 1 V. The valid detector, the hold pull-down
   and the catch-up arming all need to be judged at VOUT under 1 V at
   ss_cold.

5. Benches
==========

5.1 First stop taken at time zero
   The compstart bench first took a rising stop where stop crossed half of its
   own supply, which both sides meet at zero at the first time step, and then
   took the leakage level of an unpowered comparator (stop at 48 mV with VOUT
   at 50 mV, ff_hot) as a stop. A stop now needs stop above half its supply
   and above 0.5 V, where the control block's stop input acts.

5.2 Start-up time lost with its run
   The startup deck computed t90 in ngspice, so a run that never reached
   1.62 V (VIN 0.20 V) failed as a whole and lost vout_end as well. The time
   is taken by the measurement script, which prints no t90_us in that case.

5.3 Reverse charge counted as a step count
   ngspice's pos() returns 1 for a positive value, so the first reverse-charge
   sum integrated a count of devices. The sum takes (i + |i|) / 2 instead.

5.4 Stop glitch counted as a hysteresis cycle
   While VOUT is still low the unpowered comparator lets stop rise to about
   0.3 V, which the reg measurement took as the first stop. Edges count only
   with VOUT above 1.0 V.

5.5 Transient stopped at tt, VIN 0.40 V, 1 uA (open)
   After the kick-cap plates were added to the RUN and RUNB wire loads, this
   reg run stops at 47 us with "timestep too small" at VIN_A. A rerun of the
   same deck with Gear integration finishes with vout_min 1.689 V, where the
   trapezoidal run before that change gave 1.739 V. The two differences
   (wire load and method) were not separated, so the integration method was
   left unchanged until the ring's stiff rails are understood.

5.6 Reverse charge counted in both directions
   The first reverse-charge sum took the magnitude of each precharge
   switch's current, so it counted all of the precharge. The ring bench now
   splits the channel current by the sign of the switch's drain-source
   voltage, and the first sign chosen for Mn1 was backwards: N_bn above
   GND is its precharge, N_bn below GND is the reverse current.

5.7 Residue read on the edge
   The first residue read the lowest value of each interval on one side of
   mid-level, which is the crossing point itself, so every run read about
   VIN / 2. It is read at 80 % of each interval.

5.8 Regulation not reached within the run at ss_cold
   From a discharged circuit, ss_cold with 1 uA reached 1.80 V only at the
   end of the 100 us run and range L only 0.93 V, so no hysteresis cycle was
   measured. The regulation benches now start with VOUT, TAP and the pump
   nodes charged for 1.70 V. A first try left TAP at 0, and the divider held
   the first stop back to 1.98 V.

5.9 Transients stopping with "timestep too small"
   About one regulation run in fifteen stopped with "timestep too small",
   at the comparator's VREF input, at the EN pin, at a deep n-well diode or
   at a phase line, at every corner, and a rerun with any small change
   stopped somewhere else. The kit's ps2dn diodes (each printing "IKR too
   small") are replaced by capacitance estimates, EN, RANGE and VREF carry
   wire estimates for their real length (40, 20 and 20 fF), and every bench
   runs with Gear integration, a 1 Tohm shunt on every node and tolerances
   of 100 pA and 0.1 fC. Four runs that had stopped then finished, with
   figures within 7 mV of those that had finished before. The tolerance
   limits the nA figures (off_iin, off_iout, ien_na) to about 0.1 nA.
   The stops at EN point at the start one-shot's discharge diode MD1, a
   diode-connected lvt nfet from the delay node into EN, which sits at zero
   bias while EN is high: with MD1 left out, one such run finished, and
   with a regular nfet in its place it stopped elsewhere. A p+/n-well diode
   in its place drew about 320 nA from EN in regulation and was dropped.
   Open.

6. Attempts on rows
===================

The recorded attempts on the rows that this work aimed at are listed below,
each with what was changed and the figure it gave at the corner that limits
the row.

6.1 function (ss_cold, VIN 0.30 V, 1 uA)
   First cut: the ring did not start, VOUT 0.05 V. Rebuilt ring, reg bench
   from a discharged circuit: VOUT reached 1.80 V only at the end of the
   100 us run, so no cycle was measured. Bench started with VOUT, TAP and
   the pump nodes charged for 1.70 V: 1.788 V, met at every corner since.

6.2 open_loop_vout (ss_cold, VIN 0.30 V, 2 uA)
   First cut: 0.04 V, the ring stalled. Rebuilt ring with 1.5 pF flying
   caps: settled at 1.11 V, where the pump delivers 2.3 uA. Flying caps of
   2.2 pF: still rising 5.0 mV per twenty-cycle window at the end of 200 us,
   so no figure; the ring harness gives 2.09 uA into 1.80 V with these caps,
   against about 2.3 uA needed. Well selectors gated by the opposite
   drain (3.3): 1.72 uA into 1.85 V in the core harness, but the open-loop
   bench still falls (0.38 V and 102 mV lower per window at 200 us), and
   the change was taken back out (3.3). Open.

6.3 startup_t90 (ss_cold)
   First cut: never reached 1.62 V. Rebuilt ring: 50.5 us, then 47.2 us with
   2.2 pF flying caps, then 32.2 us with the sharp start edge. Met.

6.4 reg_h_max (ff_hot, VIN 0.40 V)
   First cut: 1.986 V. Rebuilt ring: 1.907 V at 1 uA. Compensated divider
   and the held-pump fix: 1.898 V at 1 uA and 1.904 V with no load (block
   runs). Slope leads and a held boost in the comparator (1.11): 1.918 V.
   Last whole run: 1.901 V at 2 uA, 1.897 V with no load. A floor on the
   comparator's node a (1.11): 1.866 V at 2 uA, dropped because the
   comparator drew 13 uA while the ring ran. Open; the comparator's stop
   path of about 105 ns at 1 to 2 mV/ns sets it.

6.5 reg_h_min (ff_hot, VIN 0.30 V, 2 uA)
   First cut: 1.643 V. Rebuilt ring: 1.676 V. Compensated divider and the
   held-pump fix: 1.693 V. Slope-driven restart in the comparator: 1.718 V,
   dropped for the overshoot it caused (1.11). Last whole run: ff_hot
   0.30 V 2 uA stopped with timestep too small, 1.688 V at ff_hot 0.40 V
   2 uA, and no regulation at ss_cold 0.30 V 2 uA. The floor on node a
   with a restart diode (1.11): 1.736 V at ff_hot 0.40 V 2 uA, dropped with
   it. Open.

6.6 comp_startup_trip (1 V/us ramp)
   First cut: 1.936 V at tt. Rebuilt ring: 1.932 V. Compensated divider:
   1.810 V tt, 1.842 V ss_cold, 1.874 V ff_hot. Comparator with slope leads:
   1.834 to 1.849 V, dropped (1.11). Last whole run: 1.874 V (ff_hot).
   Floor on node a: 1.809 V at a quarter of M19's current (dropped, 13 uA
   at ff_hot) and 1.868 V at a seventh. Open.

6.7 reenable_min (VIN 0.40 V, no load)
   First cut and rebuilt ring: VOUT fell to 0.79 V (tt) and 1.44 V (ff_hot)
   as the output switch closed on a discharged pump. Re-enable latch and
   catch-up switch: 1.61 V (tt), 1.55 V (ff_hot). A warm restart that
   ends the start one-shot once ready rises, and a diode that closes S_A
   at once, gave 1.666 V (tt) and 1.600 V (ff_hot) in block runs, but its
   whole sign-off run failed and it was not merged. Open at 1.55 V; the
   charge budget of 4.14 gives the rest.
