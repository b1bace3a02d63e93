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
   runt_ctrl   S_A: VIN -> VIN_A (ring, bank A)      EN, RANGE (1.8 V logic)
               S_B: VIN -> VIN_B (bank B)            RUN, RUNB (0 / about 1 V) to the ring
       |                                                         ^ stop
   +-- runt_core ------------------------------------+           |
   | ring: 3 x runt_btro_cell, phases P1..P3 +/-     |      runt_comp <- VREF 0.60 V
   | bank B: 3 x runt_bankb_cell                     |           ^ TAP
   | pump A: 3 x runt_pump_stage  VIN_A -> VOUT      |      runt_div (1/3)
   | pump B: 3 x runt_pump_stage  VIN_B -> VOUT      |           |
   +-------------------------------------------------+-- VOUT --+-- C_OUT 20 pF
```

The leaf cells are xschem schematics in `xschem/`, the two levels above them are SPICE in
`spice/`, and every testbench is a plain ngspice deck in `benches/`.

## 2. Pins

The pins of runt_top are listed below, all referred to GND, which is also the substrate.

| Pin   | Range             | Function                                                          |
|-------|-------------------|-------------------------------------------------------------------|
| VIN   | 0.25 to 0.40 V    | thermoelectric input                                              |
| VOUT  | 0 to 1.90 V       | regulated output, 20 pF on chip                                   |
| EN    | 0 / 1.62 to 1.98 V| high runs the pump, low holds the ring and opens S_A and S_B      |
| RANGE | 0 / 1.62 to 1.98 V| high selects range H (banks A and B), low range L (bank A)        |
| VREF  | 0.60 V            | reference; 1.0 V holds the comparator to run (test condition)     |
| GND   | 0                 | ground and substrate                                              |

## 3. Results

The main figures are given below, each from the schematic (no block is drawn and no model is
built yet) and from one whole `signoff run signoff/runt.toml` over the corners tt, ss_cold and
ff_hot. The datasheet, `doc/datasheet.rst`, lists every row, and `signoff/pending` lists every
row that is still open with its reason.

| Figure                                           | Limit          | Result                     | Run, source              |
|--------------------------------------------------|----------------|----------------------------|--------------------------|
| VOUT average, tt, VIN 0.30 V, 1 uA (function_tt) | 1.75 to 1.85 V | 1.783 V, met               | reg, schematic           |
| VOUT average at every corner (function)          | 1.75 to 1.85 V | no regulation at ss_cold   | reg, schematic           |
| Start-up to 1.62 V, range H (startup_t90)        | 60 us          | 27.8 us at tt; none ss_cold| startup, schematic       |
| Open loop, 2 uA (open_loop_vout)                 | 1.85 V         | 1.52 V at tt               | openloop, schematic      |
| Regulated maximum, range H (reg_h_max)           | 1.90 V         | 1.986 V at ff_hot 0.40 V   | reg, schematic           |
| EN low, VIN current (off_iin)                    | 50 nA          | 0.167 nA, met              | off, schematic           |
| Idle input power (idle_pin)                      | 8 uW           | 7.44 uW, met               | reg, schematic           |
| Comparator start-up, TAP forced (comp_startup)   | 1.50 V         | 1.367 V, met               | compstart, schematic     |
| First stop through the divider (comp_startup_trip)| 1.75 to 1.85 V| 1.936 V at 1 V/us          | compstart, schematic     |
| Ring frequency, tt, VIN 0.30 V                   | 5 MHz budget   | 1.72 MHz                   | ring, schematic          |

This first cut does its job at the typical corner only. The ring runs on 6 pF ring capacitors and
a forward body bias and does not start at ss_cold, and the comparator is far slower than its
stop-latency budget, so most regulation rows are open.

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
`signoff/`, and prints the open list and the wall time. `make oneoff-r2` and `make oneoff-r3` run
the two one-off checks of the design review at the typical corner.

## 5. Layout of the repository

| Folder       | Contents                                                             |
|--------------|----------------------------------------------------------------------|
| `xschem/`    | leaf schematics, one block a file                                    |
| `spice/`     | runt_core and runt_top                                               |
| `benches/`   | ngspice testbenches, the measurement scripts and the one-off runs    |
| `signoff/`   | sign-off configuration, the locked limits and the open list          |
| `tests/`     | tests of the measurement scripts, with their cases                   |
| `tools/`     | the scripts that first wrote the leaf schematics                     |
| `doc/`       | datasheet, design review table, design failures                      |
