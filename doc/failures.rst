.. --------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. --------------------------------------------------------------------------

=====================
RUNT design failures
=====================

Each entry is one failure met while the blocks were designed, with its cause
and its fix, or its status where it is still open. The runs named here are
scratch runs made while designing, at the corner given, and were not kept.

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
   450 ns. The divider lead covers the first approach only. A clocked stage on
   a ring phase or a frequency clamp at high VIN are the candidate fixes.

2. Ring cell
============

2.1 Weak lvt NMOS at low gate drive
   At L 0.35 um the nfet_01v8_lvt carries 1.7 nA/um at Vgs 0.30 V, about 200
   times less than the pfet_01v8_lvt at the same drive. Every pull-down of the
   first ring cell (D1, Mn1, the bottom-plate inverters) relies on a gate
   swing of 2 VIN or more, so with the phases short of full swing the NMOS
   starve and the ring dies. Open: see 2.6.

2.2 N_bn kicked up at power-up
   VIN_A rising lifts every Cbn bottom plate and pushes N_bn to about +VIN,
   where Mn1 with VIN on its gate cannot pull it back. A reset nfet on N_bn,
   gated by the complement of RUN, holds it at ground while the ring is held.

2.3 Charge injection from hold devices
   Series cut devices in D1, gated by RUN, injected their gate charge into the
   floating N_bn and bottom-plate pair at release and lifted both by 0.3 V.
   The hold forces the outputs instead and uses no series device.

2.4 Common mode with a weak keeper
   A keeper of 0.42 um at L 1 um let the ring drift into the in-phase mode
   within five cycles, because rising (pfet) edges led falling (nfet) edges.
   The keeper nfet is stronger than its pfet.

2.5 Well diode slowing the simulation
   The kit's pw2dn diode model carries a series resistance of 900 pohm and
   made transients twenty times slower. The p-well bias is read from N_bp and
   N_bn instead, and only the DNW-to-substrate diode is modelled.

2.6 Charge sharing on the phases (open)
   The high level of a phase is about (2 VIN Cb - VIN Cload) / (Cb + Cload).
   With Cb 3 pF and about 0.7 pF of gate on each phase (next cell, bank B,
   bottom-plate inverters), the swing settles well short of 3 VIN, which
   starves the NMOS of 2.1. A kick from the RUN edges through small MIM
   capacitors on N_bp and N_bn starts the ring, but the boosted swing decays
   within a few cycles at these sizes.

2.7 Bank B floating with VIN_B off
   With S_B open, bank B is driven by the ring phases through its pfets and
   VIN_B floats to 0.17 V. Open.

3. Benches
==========

3.1 First stop taken at time zero
   The compstart bench first took a rising stop where stop crossed half of its
   own supply, which both sides meet at zero at the first time step. The
   crossing now needs stop 20 mV above half its supply.
