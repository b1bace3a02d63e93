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
| EN    | 0 / 1.62 to 1.98 V| a rising edge after VIN has settled starts the pump and high keeps it running; low opens S_A, S_B and the output switch |
| RANGE | 0 / 1.62 to 1.98 V| high selects range H (banks A and B), low range L (bank A)        |
| VREF  | 0.60 V            | reference; 1.0 V holds the comparator to run (test condition)     |
| GND   | 0                 | ground and substrate                                              |

## 3. Results

Every figure below comes from the schematic: no block is drawn and no model is built yet. The
rows come from one whole `signoff run signoff/runt.toml` over tt, ss_cold and ff_hot, the
`.ci/run` of a clean clone of commit fbf43e7, whose netlists are those of this release (CI run). The datasheet,
`doc/datasheet.rst`, lists every row, and `signoff/pending` lists every row that is still open
with its reason.

| Figure                                             | Limit          | Result                                             | Run, source        |
|----------------------------------------------------|----------------|----------------------------------------------------|--------------------|
| VOUT average, VIN 0.30 V, 1 uA, range H (function) | 1.75 to 1.85 V | 1.791 V tt, 1.783 V ss_cold, 1.785 V ff_hot: met   | reg, schematic     |
| Start-up to 1.62 V from a discharged circuit, range H (startup_t90) | 60 us          | 11.5 us tt, 45.2 us ss_cold, 6.2 us ff_hot: met    | startup, schematic |
| Open loop, 2 uA (open_loop_vout)                   | 1.85 V         | 2.272 V tt, 2.154 V ff_hot, 0.004 V ss_cold (open) | openloop, schematic |
| Regulated maximum, range H (reg_h_max)             | 1.90 V         | 1.901 V at ff_hot 0.40 V, 2 uA (open)              | reg, schematic     |
| Regulated minimum, range H (reg_h_min)             | 1.70 V         | 1.688 V at ff_hot 0.40 V, 2 uA (open)              | reg, schematic     |
| Regulated, range L (reg_l_min, reg_l_max)          | 1.70 to 1.90 V | 1.720 to 1.863 V where it regulates; not at 0.25 V (open) | reg, schematic     |
| Mismatch maximum, 10 samples (reg_mc_max)          | 1.90 V         | 1.888 to 1.918 V, three over (open)                | reg, schematic     |
| PCE, range L, 0.5 uA (pce_range_l)                 | 15 %           | 16.6 % tt, 9.7 % ff_hot, none at ss_cold (open)    | reg, schematic     |
| EN low, VIN current (off_iin)                      | 50 nA          | 0.29 nA at ff_hot 0.40 V: met                      | off, schematic     |
| EN low, current from a held VOUT (own row)         | 20 nA          | 4.4 nA at ff_hot: met                              | off, schematic     |
| EN pin current in regulation (own row)             | 10 nA          | 0.98 nA at ff_hot: met                             | reg, schematic     |
| Idle input power, every pin (idle_pin)             | 8 uW           | 2.07 uW range L, 1.55 uW range H: met              | reg, schematic     |
| Comparator start-up, TAP forced (comp_startup)     | 1.50 V         | 1.338 V at ss_cold: met                            | compstart, schematic |
| First stop on a 1 V/us ramp (comp_startup_trip)    | 1.75 to 1.85 V | 1.810 V tt, 1.842 V ss_cold, 1.874 V ff_hot (open) | compstart, schematic |
| Re-enable with VOUT charged, highest (own row)     | 1.90 V         | 1.876 V tt, 1.853 V ss_cold, 1.893 V ff_hot: met   | reenable, schematic |
| Re-enable with VOUT charged, lowest (open list)    | 1.70 V         | 1.592 V tt, 1.632 V ss_cold, 1.550 V ff_hot (open) | reenable, schematic |
| Divider tap error on a 150 mV step (own row)       | 5 mV           | 3.34 mV at ss_cold: met                            | divstep, schematic |

The ring, with the pump running open loop at 1 uA and VIN 0.30 V (ring bench of the CI run), is
given below. swing_vin is half the peak-to-peak of P3+ - P3- over VIN_A, which is 3 for an ideal
tripler, and the plan's budget is 2.4.

| Corner  | fosc_mhz | swing_vin | residue_mv | packet_mv | qrev_fc |
|---------|----------|-----------|------------|-----------|---------|
| tt      | stopped (1) |           |            |           |         |
| ss_cold | 0.74     | 2.68      | 15.3       | 19.4      | 2416    |
| ff_hot  | 4.53     | 2.67      | 10.8       | 5.8       | 4715    |

(1) The tt ring run stopped with timestep too small at 23 us, so it printed no figure.

Charge flows back from VOUT_P through the held pump at 68 nA in range H and 61 nA in range L at
ff_hot, VIN 0.40 V (`make oneoff-backflow`), against a budget of 100 nA. Every pin that
delivers power counts in pin_uw and pce_pct (VIN, EN, RANGE and VREF). The comparator's stop
path of about 105 ns and its restart of 600 to 660 ns set the regulation extremes at ff_hot,
VIN 0.40 V. At ss_cold the pump does not carry 2 uA plus the comparator and divider, and VIN
0.25 V does not regulate with a load. Below about 1 V of VOUT
the VOUT-powered control does not recover at ss_cold (a re-enable from 0.8 V with 1 uA).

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
