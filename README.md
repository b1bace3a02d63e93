# RUNT

RUNT is a fully integrated step-up charge pump for SKY130. It lifts a 0.25 to 0.40 V
thermoelectric input to a regulated 1.80 V rail for loads up to 2 uA, for duty-cycled sensor
nodes. A differential bootstrapped ring oscillator (BTRO) makes six clock phases that swing from
-VIN to 2 VIN, and replica drivers that share the ring's bootstrap capacitors clock three
cross-coupled pump stages, which ideally reach 10 VIN. A self-biased hysteretic comparator,
powered from VOUT, stops the ring at 1.80 V. The technique is that of Yi, Yin, Mak and Martins,
"A 0.032-mm2 0.15-V Three-Stage Charge-Pump Scheme Using a Differential Bootstrapped Ring-VCO
for Energy-Harvesting Applications", IEEE Transactions on Circuits and Systems II, sections II
and III.

## 1. Block diagram

```
 VIN --+-- C_IN 20 pF
       |
   runt_ctrl   S_A: VIN -> VIN_A (ring, bank A)      EN, RANGE (1.8 V logic, gates only)
               S_B: VIN -> VIN_B (bank B)            start: one-shot on EN rising
               output switch VOUT_P -> VOUT          hold: stop shifted to about 1.1 V
       |                                                         ^ stop
   +-- runt_core ------------------------------------+           |
   | ring: 3 x runt_btro_cell, phases P1..P3 +/-     |      runt_comp <- VREF 0.60 V
   | bank B: 3 x runt_bankb_cell                     |           ^ TAP
   | pump A: 3 x runt_pump_stage  VIN_A -> VOUT_P    |      runt_div (1/3)
   | pump B: 3 x runt_pump_stage  VIN_B -> VOUT_P    |           |
   +-------------------------------------------------+- VOUT_P -[switch]- VOUT -- C_OUT 20 pF
```

Each half of a ring cell is a voltage tripler with one Cbp/Cbn pair (28.8 pF each), whose rails
feed both D1 (the next cell) and D2 (the replica driver of pump A). A 19 kohm poly after the
keeper node paces each phase edge so that the bottom plates keep up at ss_cold. start holds
both capacitors of every half charged to VIN_A, and its falling edge kicks the bottom plates so
that the first edges already see 2 to 3 VIN of gate drive. hold opens a pass pair in each phase
line, so the ring freezes where it is and restarts at full swing.

The leaf cells are xschem schematics in `xschem/`, edited in xschem, the two levels above them
are SPICE in `spice/`, and every testbench is a plain ngspice deck in `benches/`.

## 2. Pins

The pins of runt_top are listed below, all referred to GND, which is also the substrate.

| Pin   | Range             | Function                                                          |
|-------|-------------------|-------------------------------------------------------------------|
| VIN   | 0.25 to 0.40 V    | thermoelectric input                                              |
| VOUT  | 0 to 1.90 V       | regulated output, 20 pF on chip                                   |
| EN    | 0 / 1.62 to 1.98 V| high runs the pump, low opens S_A, S_B and the output switch      |
| RANGE | 0 / 1.62 to 1.98 V| high selects range H (banks A and B), low range L (bank A)        |
| VREF  | 0.60 V            | reference; 1.0 V holds the comparator to run (test condition)     |
| GND   | 0                 | ground and substrate                                              |

## 3. Results

The figures below come from the schematic (no block is drawn and no model is built yet), from
one whole `signoff run signoff/runt.toml` over the corners tt, ss_cold and ff_hot (the `.ci/run`
of a clean clone that closed this work), and the ring figures from the ring bench of that run. The datasheet, `doc/datasheet.rst`, lists every
row, and `signoff/pending` lists every row that is still open with its reason.

| Figure                                            | Limit          | Result                                            | Run, source          |
|---------------------------------------------------|----------------|---------------------------------------------------|----------------------|
| VOUT average, VIN 0.30 V, 1 uA, range H (function) | 1.75 to 1.85 V | 1.793 V tt, 1.788 V ss_cold, 1.776 V ff_hot: met  | reg, schematic       |
| Start-up to 1.62 V, range H (startup_t90)         | 60 us          | 10.1 us tt, 32.2 us ss_cold, 6.6 us ff_hot: met   | startup, schematic   |
| Open loop, 2 uA (open_loop_vout)                  | 1.85 V         | 2.337 V tt, 2.130 V ff_hot; ss_cold not settled   | openloop, schematic  |
| Regulated maximum, range H (reg_h_max)            | 1.90 V         | 1.907 V at ff_hot 0.40 V, 1 uA (open)             | reg, schematic       |
| Regulated minimum, range H (reg_h_min)            | 1.70 V         | 1.676 V at ff_hot 0.30 V, 2 uA (open)             | reg, schematic       |
| EN low, VIN current (off_iin)                     | 50 nA          | 0.29 nA at ff_hot 0.40 V: met                     | off, schematic       |
| EN low, current from a held VOUT (own row)        | 20 nA          | 2.6 nA at ff_hot: met                             | off, schematic       |
| EN pin current in regulation (own row)            | 10 nA          | 1.0 nA at ff_hot: met                             | reg, schematic       |
| Idle input power, every pin (idle_pin)            | 8 uW           | 2.30 uW range L, 1.58 uW range H: met             | reg, schematic       |
| Comparator start-up, TAP forced (comp_startup)    | 1.50 V         | 1.353 V at ss_cold: met                           | compstart, schematic |
| Re-enable with VOUT charged, highest (own row)    | 1.90 V         | 1.899 V at tt and ff_hot: met, 1 mV margin        | reenable, schematic  |

The ring, with the pump running open loop at 1 uA and VIN 0.30 V (ring bench, schematic), is
given below. swing_vin is half the peak-to-peak of P3+ - P3- over VIN_A, which is 3 for an ideal
tripler, and the plan's budget is 2.4.

| Corner  | fosc_mhz | swing_vin | residue_mv | packet_mv | qrev_fc |
|---------|----------|-----------|------------|-----------|---------|
| tt      | 2.56     | 2.77      | 11.1       | 9.7       | 3259    |
| ss_cold | 0.84     | 2.72      | 11.6       | 18.9      | 2773    |
| ff_hot  | 4.63     | 2.63      | 11.8       | 6.9       | 7562    |

Charge flows back from VOUT through the held pump at about 1.1 uA at ff_hot, VIN 0.40 V (ring
harness with VOUT held at 1.80 V, run while designing), against a budget of 100 nA; this is on
the open list. Every pin that delivers power counts in pin_uw and pce_pct (VIN, EN, RANGE and
VREF). The ring does not regulate at VIN 0.25 V with a load, and at ff_hot, VIN 0.25 V it
collapses to about 1.5 VIN after start; the comparator's latency and lower trip at ff_hot leave
the regulation extremes open. Both belong to the next piece of work.

## 4. Running it

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with
the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the design
machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means
that every failing item is on the open list in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

```
make sim     # netlists the schematics and runs the regulation testbench at the typical corner
make test    # netlists the schematics and runs the project's own tests
```

`.ci/run` installs the packages, runs both, then `signoff run` on every configuration in
`signoff/`, and prints the open list and the wall time. The one-off checks of the design review
run outside CI and are listed below.

| Target                 | Run                                                                        |
|------------------------|----------------------------------------------------------------------------|
| `make oneoff-r2`       | start from all nodes at 0, at three corners                                |
| `make oneoff-enpulse`  | EN low for 0.2, 2 and 20 us during start-up, tt and ss_cold                |
| `make oneoff-dcstart`  | EN tied high before VIN appears, tt and ss_cold                            |
| `make oneoff-r3`       | device voltages at ff_hot, VIN 0.40 V and ss_cold, VIN 0.25 V              |
| `make oneoff-reenable` | re-enable with VOUT fallen to 1.3 and 0.8 V, with and without 1 uA         |
| `make oneoff-backflow` | charge back from VOUT_P through the held pump, both ranges, ff_hot and tt  |
| `make oneoff-abuse`    | RANGE switched, VIN stepped from 0.25 to 0.40 V, VIN at 0.45 V, at tt      |
| `make crossings`       | the short benches at ss 70 C, ff 0 C, res/cap against the transistors, and ff_hot at VIN 0.25 V |

`make figures` redraws the datasheet plots from a whole run and `make oneoff-r2`.

## 5. Layout of the repository

| Folder       | Contents                                                             |
|--------------|----------------------------------------------------------------------|
| `xschem/`    | leaf schematics, one block a file                                    |
| `spice/`     | runt_core and runt_top                                               |
| `benches/`   | ngspice testbenches, the measurement scripts and the one-off runs    |
| `signoff/`   | sign-off configuration, the locked limits and the open list          |
| `tests/`     | tests of the measurement scripts, with their cases                   |
| `tools/`     | the script that draws the datasheet plots                            |
| `doc/`       | datasheet, design review table, design failures                      |
