# papmod

papmod is telemetry ADC IP for a power-management chip on SKY130. It is a second-order, one-bit,
fully differential switched-capacitor delta-sigma modulator running at a 2.048 MHz clock. Its
first integrator is a Haug-Maloberti-Temes auto-zeroed integrator, which cancels the OTA's offset
and finite-gain error, because that offset reaches the code unshaped. A sinc3 decimator in
SystemVerilog will turn the bitstream into 24-bit words at OSR 256 or 64. The analog circuits are
hand-written SPICE on sky130A's nfet_01v8, pfet_01v8 and cap_mim_m3_1, simulated in ngspice.

```
INP,INN --> int1 (HMT) --v1--> int2 --v2--> comp --Y,YB--+--> BIT
REFP,REFN --> dac --'           dac --'                   |
               ^                 ^                        |
               '------ Y, YB ----'------------------------'
CLK --> clkgen --> phi1, phi1d, phi2, phi2d and complements, to every switch and the latch
IBIAS --> bias --> ota (int1), ota (int2), comp       VCM 0.9 V, output common mode
                                                      VCMI 0.2 V, virtual-ground common mode
```

Both integrators delay by one sample, with a1 = 1/4, a2 = 1/2 and b2 = 1/4, so the noise
transfer function is (1 - z^-1)^2. The first integrator, the block that sets the offset, is drawn
with klayout.db (`layout/int1.py`) and passes DRC and LVS, and its offset and settling are signed
off on its extraction. The decimator and the Python model of the loop are not built yet (see
Status).

![int1 as drawn, 281 x 356 um: the capacitor array above, the switch row, the OTA below](doc/int1_layout.png)

The picture is made from the drawn GDS by `make plot` (`layout/render.py`).

## Results

Every figure below comes from the last run of `.ci/run` (`make check`) in a fresh clone with HOME
empty on 2026-12-23, on the final commit, at the corner of its column. tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and
-40 C, and ff_hot is ff, 1.98 V and 125 C. Rows on int1 and on the whole modulator simulate int1's
capacitance-only extraction (Magic, with each transistor's fingers merged, `make extract`); every
other block is a schematic whose wire loads are set from that extraction. The `stability` rows
break each OTA's loop by injection, which a flat extracted netlist does not allow, so they run on
the schematic OTA in each phase's network.

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bit density error from ideal at +0.4 V, 400 cycles from reset (`density`) | at most 0.01 | 0 | 0 | 0 |
| bit density error at -0.6, -0.3, 0.05, 0.3 and 0.6 V (`transfer`) | at most 0.01 | 0.0025, 0.0025, 0.00125, 0, 0 | | |
| input offset, mean -3 sigma and mean +3 sigma of 30 mismatch samples, extracted (`offset`) | within ±0.5 mV | -0.132, +0.160 mV | -0.105, +0.128 mV | -0.119, +0.168 mV |
| offset bench reading a 2 mV input (`offset_known`) | 1.9 to 2.1 mV | 2.027 mV | 2.023 mV | 2.027 mV |
| first integrator settling to 0.1% at -40 C and 125 C, extracted (`settling`) | at most 200 ns | 158.5, 166.2 ns | 184.5, 192.9 ns | 137.3, 144.2 ns |
| the same, int1 alone with bench phases (`settling_alone`, `signoff/int1.toml`) | at most 200 ns | 164.6, 171.1 ns | 188.2, 196.2 ns | 144.8, 150.1 ns |
| step gain at -40 C and 125 C (`step_gain`) | 0.245 to 0.255 | 0.2534, 0.2535 | 0.2525, 0.2527 | 0.2542, 0.2544 |
| power of the analog core, clock generator and bias at -6 dBFS (`power`) | at most 1.3 mW | 0.538 mW | | |
| phase margin, int1, int2 and common mode, schematic OTA (`stability_int1`, `_int2`, `_cm`) | at least 60, 60, 45 deg | 86.1, 70.9, 69.2 | 86.8, 69.8, 69.4 | 85.3, 70.0, 68.9 |
| output common-mode error 50 us after the supply ramp (`startup`) | at most 20 mV | 2.3 mV | 2.6 mV | 7.3 mV |
| SNDR at OSR 256 and 64, model (`sndr_osr256`, `sndr_osr64`) | at least 84, 66 dB | not built | | |
| model against transistors (`agreement`) | at most 0.008 | not built | | |

The stretch offset row (within ±0.2 mV) is met on the extraction. `signoff run
signoff/int1.toml` ends `SIGNOFF PASS`: zero DRC errors in the kit's KLayout deck and Magic's
rules and an LVS match for int1 and for the OTA, bsw and dac drawn inside it, `settling_alone` at
every corner, and the planted layout fault (one Cs1 unit on the wrong plate) caught by LVS.

### Schematic against extraction

The schematic figures are from `signoff sim signoff/papmod.toml offset settling --schematic` on
the same day, with the same benches; the extracted ones are from the run above.

| figure | corner | schematic | extracted | difference |
|---|---|---|---|---|
| offset, mean -3 sigma and +3 sigma | tt | -0.051, +0.061 mV | -0.132, +0.160 mV | -0.081, +0.099 mV |
| | ss_cold | -0.052, +0.060 mV | -0.105, +0.128 mV | -0.053, +0.068 mV |
| | ff_hot | -0.068, +0.087 mV | -0.119, +0.168 mV | -0.051, +0.081 mV |
| settling to 0.1% | ss, 1.62 V, 125 C | 171.4 ns | 192.9 ns (196.2 ns alone) | +21.5 ns (+24.8 ns alone) |

The extraction adds the wiring of the summing nodes (about 100 fF to ground each), the OTA's
input, folding and source nodes (52, 88 and 191 fF) and the outputs, which takes most of the
settling margin at ss, 1.62 V, 125 C. The extraction about doubles the offset's spread; how much
of that is the drawn asymmetry between the P and N wiring and how much the other mismatch draws
of the extracted devices was not separated. The spread includes the solver's own noise, within
13 uV on each of eight samples. The schematic int1 carries no wire loads, because it is the LVS
reference, and its step gain reads 0.2571 at ff_hot, 125 C, over the 0.255 that the extraction
meets at 0.2544.

The block budgets are project rows, run by the same `make check`:

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock non-overlap gap (`clkgen_gap`) | at least 2 ns | 5.09 ns | 7.09 ns | 4.48 ns |
| narrowest phase (`clkgen_phase`) | at least 220 ns | 235.7 ns | 232.4 ns | 236.8 ns |
| slowest phase edge (`clkgen_edge`) | at most 1 ns | 0.54 ns | 0.76 ns | 0.49 ns |
| delayed phase lag (`clkgen_lag_min`, `_max`) | 2 to 5 ns | 3.17 ns | 4.42 ns | 2.82 ns |
| clock generator power (`clkgen_power`) | at most 0.10 mW | 0.024 mW | 0.019 mW | 0.046 mW |
| OTA gain over 0.5 to 1.3 V a side (`ota_gain`) | at least 60 dB | 67.6 dB | 67.0 dB | 65.8 dB |
| OTA unity-gain frequency into int1's extracted load (`ota_gbw`) | at least 15 MHz | 25.7 MHz | 27.5 MHz | 25.2 MHz |
| int1 OTA power (`ota_power`) | at most 0.30 mW | 0.269 mW | 0.229 mW | 0.316 mW, missed |
| comparator signed offset, mean -3 sigma and +3 sigma of 30 samples (`comp_offset`) | within ±10 mV | -3.87, +4.87 mV | | |
| comparator hysteresis (`comp_hysteresis`) | at most 20 mV | 0.05 mV | 0.05 mV | 0.05 mV |
| comparator decision for 0.1 mV (`comp_time`) | at most 50 ns | 5.3 ns | 9.4 ns | 3.6 ns |
| comparator power (`comp_power`) | at most 0.10 mW | 0.018 mW | 0.016 mW | 0.023 mW |
| bsw on-resistance over 0.5 to 1.3 V (`switch_bsw`) | at most 1 kOhm | 351 Ohm | 415 Ohm | 342 Ohm |
| virtual-ground NMOS at VCMI (`switch_vg`) | at most 1 kOhm | 461 Ohm | 504 Ohm | 472 Ohm |
| REFP and REFN gates at their reference and at 0.9 V (`switch_refp`, `_refn`) | at most 1 kOhm | 344, 344 Ohm | 397, 385 Ohm | 331, 331 Ohm |
| worst voltage across any bsw device over a cycle (`switch_stress`) | at most 2.0 V | 1.88 V | 1.94 V | 2.02 V, missed |
| summing-node common mode in the first phase 2 after reset (`reset_cm`) | within 50 mV | 34.6 mV | 34.2 mV | 33.2 mV |

The comparator's offset row samples at tt. A separate run at all three corners (`signoff sim
signoff/papmod.toml comp`, before its sampled row was limited to tt) gave -3.9 to +4.9 mV, the
widest at ss_cold. The two missed rows are pending with three recorded attempts each (Design
failures, OTA power and Voltage stress across bsw devices). The crossings of process, supply and
temperature outside these corners are recorded in the document Crossings.

## Pins

| pin | kind | value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2.048 MHz, 50% duty, high is phase 1 |
| RST | input | active high, synchronous, changed 20 ns after a CLK rising edge |
| INP, INN | analog input | ±0.8 V differential full scale at 0.9 V common mode |
| REFP, REFN | analog input | 1.3 V and 0.5 V |
| VCM | analog input | 0.9 V, output common mode of both OTAs |
| VCMI | analog input | 0.2 V, common mode of the virtual grounds |
| IBIAS | analog input | 10 uA into the pin |
| BIT | output | bitstream, 1 for a positive decision, read at CLK fall |
| OSR_SEL, DOUT[23:0], DRDY | decimator | not built yet |

While RST is high, both integrators are held at their operating point and the comparator's SR
latch holds Y = 0. The first decision counted is the one latched at the first CLK rise after RST
falls.

## Tools and set-up

The project needs the sign-off command `signoff`, which is installed on the design machines and is
not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with
the sky130A PDK under `$PDK_ROOT`, Python 3 with pytest, and the klayout Python module (taken from
`$PYTHON_EXE` where it is set). The make targets install ngspice (from Debian's packages), pytest
and klayout where they are missing.

| command | what it does |
|---|---|
| `make convert` | runs the modulator on transistors at tt for a DC input (`VIN=0.4` by default, in volts differential) and prints the bit density and the equivalent 24-bit code |
| `make layout` | draws int1 and its OTA, bsw and dac into `build/layout/` |
| `make extract` | extracts int1 (`signoff extract`) and merges each transistor's fingers into `build/extracted/int1_merged.spice`, the netlist that the benches simulate |
| `make check` | the test command: layout, extraction, the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | the measurement tests alone |
| `make crossings` | the block benches at the crossings outside the sign-off corners, not run by CI |
| `make plot` | the picture of the drawn int1 in `doc/` |

`.ci/run` calls `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/` that signoff runs at each corner. The modulator
benches take the pin drive of `sources.spice`: 1 kOhm in each input leg, 200 Ohm on REFP, REFN, VCM
and VCMI, 1 MOhm across the IBIAS source, and CLK and RST through 50 Ohm with 1 ns edges. The
400-cycle benches run at `trtol=20` with 10 ns steps, the offset bench at the default tolerance
with 5 ns steps, and the settling benches at 1 ns. Each setting was held to 2 mV of integrator
state over 12 cycles, or 13 uV of offset, against the default (Design failures). The core time is
ngspice's analysis time of one run in the last `.ci/run`, eight runs in parallel.

| bench | circuit and stimulus | figures | core time a run |
|---|---|---|---|
| `density` | whole modulator, 3 reset cycles, 400 cycles at `vin` | error, value, code | 500 to 638 s (1.2 to 1.6 s a cycle) |
| `offset` | int1, clkgen, bias and int2's sampling network, inputs at VCM, REFP = REFN = VCM, 3 cycles then the drift over 8, over Cs1/Ci1 | vos_mv | 21 to 39 s |
| `settling` | int1 with the same load, four running cycles, then -0.8 V against y = +1, read to the end of a 1.2 us phase 2 | t_settle_ns, step_gain | 67 to 83 s |
| `settling` in `signoff/int1.toml` | the same step on int1 alone, phases and bias current from the bench | t_settle_ns, step_gain | 56 to 75 s |
| `power` | whole modulator at -6 dBFS, 16 kHz, average over 100 cycles after 50 | total_mw | 229 s |
| `stability` | each schematic OTA in each phase's network, Middlebrook double injection | pm_int1_deg, pm_int2_deg, pm_cm_deg | 4 to 11 s |
| `startup` | whole modulator, supply and IBIAS ramp over 10 us, no reset | cm_error_mv | 138 to 190 s |
| `reset` | whole modulator, full-scale input, first phase 2 after RST | cm_error_mv | 17 to 30 s |
| `comp` | comparator with phase 1 from the bench, trip points by bisection | offset, hysteresis, decision time, power | 6 to 10 s |
| `switches` | every switch kind with its load, gear at 0.02 ns steps | resistances, stress | 87 to 89 s |
| `clkgen`, `ota` | one block with its load | the block budgets | 3 to 5 s |

The last `.ci/run` took 20 min 37 s on 8 cores and 156 core-minutes (`time`, user), of which
the ngspice runs account for 154: 78 for the eight 400-cycle runs, 40 for the 93 offset runs, 14
for the twelve settling runs, 8 for startup and 4 for power. That meets the 30-minute aim but not
the 120 core-minutes that leave room for the model's agreement runs. The same runs vary with the
machine: an earlier `.ci/run` the same day, with the same netlists and bench contents, took
31 min 12 s and 230 core-minutes (density 719 to 924 s a run, power 396 s). The plan budgets 1 s
of one core a modulator cycle at ss_cold; the 400-cycle runs took 1.2 to 2.3 s in the two runs.
Both stand in `signoff/pending`.

## Layout

`layout/int1.py` places the parts and draws the wires between them with straight segments in
two channels, one between the capacitor array and the switch row and one between the row and the
OTA. Each part is a file beside it, drawn with klayout.db through the primitives in
`layout/devices.py`.

| part | file | contents |
|---|---|---|
| capacitor array | `capacitors.py` | 56 units of 0.5 pF in 8 columns of 7, common-centroid for each side's ratio and for the P-N pair, a ring of 34 dummies on VSS, a ground trunk or bus beside every plate net that meets a virtual ground |
| switch cells | `switches.py` | bsw, dac and the bank of virtual-ground, plate and reset switches, row cells 12 um high with shared rails, the P and N halves of the bank mirrored |
| OTA | `ota.py` | input pair in two rows (ABBA over BAAB) with dummies in its own well, mirrored current sources and cascodes, CMFB capacitors and switches mirrored between P and N |

Ports are labelled on metal in the top cell. The summing-node and OTA-input nets come down from
the array on metal 4 over the switch bank, away from the clocks, which run at the far side of
the lower channel under a ground track.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block; `dsm2.spice` wires the modulator; `wires.spice` holds the wire loads of the drawn blocks' schematic instances |
| `benches/` | ngspice decks, one a bench; `pins.spice` holds the drive of the supply, reference, input and reset pins and `sources.spice` adds the bias current and the clock, `int2_input.spice` the load of int1, `settling_step.spice` the step of both settling benches |
| `layout/` | the layout scripts of int1 and its parts, and the picture renderer |
| `papmod/measure/` | the scripts that turn simulator output into figures |
| `papmod/reduce.py` | merges the fingers of each transistor in the extracted netlist |
| `signoff/` | the locked limits, the configurations of the modulator and of the drawn int1, and the pending list |
| `crossings/` | the crossings configuration and the writer of its table |
| `tests/` | known-answer tests of the measurements and of the netlist merge; planted faults in `tests/faults/` |
| `doc/` | design review, design failures, crossings and the layout picture |

## Status

`signoff run signoff/int1.toml` ends `SIGNOFF PASS` and `signoff run signoff/papmod.toml` ends
`SIGNOFF OPEN`. The modulator converts on transistors at every corner with its first integrator
extracted, and every transistor row of the specification is met. What is not built or not met is
listed in `signoff/pending` with its reason: the model with its SNDR and agreement rows, the
decimator with its bench, reset test and flow, two of the four planted faults, the datasheet, the
int1 OTA's power and the bsw voltage stress at ff_hot (each with three recorded attempts), and the
CPU time. The planted clock-generator fault is caught by the gap row and the layout fault by
int1's LVS.

The design review and the design failures met on the way are in `doc/`.
