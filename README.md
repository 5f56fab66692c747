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
transfer function is (1 - z^-1)^2. The decimator, the Python model of the loop and the layout of
the first integrator are not built yet (see Status).

## Results

Every figure below comes from one run of `make check` (`signoff run signoff/papmod.toml`) on
2026-12-23, at the corner of its column, on the schematic with estimated wire loads. None is from an
extracted layout or from the model yet. tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and -40 C, and
ff_hot is ff, 1.98 V and 125 C.

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bit density error from ideal at +0.4 V, 400 cycles from reset (`density`) | at most 0.01 | 0 | 0 | 0 |
| bit density error at -0.6, -0.3, 0.05, 0.3 and 0.6 V (`transfer`) | at most 0.01 | 0.0025, 0.0025, 0.00125, 0, 0 | | |
| input offset, mean -3 sigma and mean +3 sigma of 30 mismatch samples (`offset`) | within ±0.5 mV | -0.076, +0.074 mV | -0.072, +0.067 mV | -0.095, +0.091 mV |
| offset bench reading a 2 mV input (`offset_known`) | 1.9 to 2.1 mV | 1.999 mV | 2.000 mV | 2.000 mV |
| first integrator settling to 0.1% at -40 C and 125 C (`settling`) | at most 200 ns | 143.6, 150.3 ns | 168.1, 175.7 ns | 123.2, 129.2 ns |
| step gain, settled step over input step (`step_gain`) | 0.245 to 0.255 | 0.2503 | 0.2504 | 0.2504 |
| power of the analog core, clock generator and bias at -6 dBFS (`power`) | at most 1.3 mW | 0.529 mW | | |
| phase margin, int1, int2 and common mode (`stability_int1`, `_int2`, `_cm`) | at least 60, 60, 45 deg | 87.6, 75.6, 74.6 | 87.9, 74.5, 76.7 | 87.3, 75.1, 74.3 |
| output common-mode error 50 us after the supply ramp (`startup`) | at most 20 mV | 2.2 mV | 4.4 mV | 8.2 mV |
| SNDR at OSR 256 and 64, model (`sndr_osr256`, `sndr_osr64`) | at least 84, 66 dB | not built | | |
| model against transistors (`agreement`) | at most 0.008 | not built | | |

The offset spread includes the solver's own noise: on one sample, reltol 1e-3, 1e-4 and 1e-5 read
within 40 uV of each other. The stretch offset row (within ±0.2 mV) is met on the schematic.

The block budgets are project rows, run by the same `make check`:

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock non-overlap gap (`clkgen_gap`) | at least 2 ns | 5.09 ns | 7.09 ns | 4.48 ns |
| narrowest phase (`clkgen_phase`) | at least 220 ns | 235.7 ns | 232.4 ns | 236.8 ns |
| slowest phase edge (`clkgen_edge`) | at most 1 ns | 0.54 ns | 0.76 ns | 0.49 ns |
| delayed phase lag (`clkgen_lag_min`, `_max`) | 2 to 5 ns | 3.17 ns | 4.42 ns | 2.82 ns |
| clock generator power (`clkgen_power`) | at most 0.10 mW | 0.024 mW | 0.019 mW | 0.046 mW |
| OTA gain over 0.5 to 1.3 V a side (`ota_gain`) | at least 60 dB | 67.6 dB | 67.0 dB | 65.8 dB |
| OTA unity-gain frequency into int1's load (`ota_gbw`) | at least 15 MHz | 20.0 MHz | 21.9 MHz | 19.1 MHz |
| int1 OTA power (`ota_power`) | at most 0.30 mW | 0.269 mW | 0.229 mW | 0.316 mW, missed |
| comparator offset, hysteresis (`comp_offset`, `comp_hysteresis`) | at most 10, 20 mV | 0, 0.05 mV | 0, 0.05 mV | 0, 0.05 mV |
| comparator decision for 0.1 mV (`comp_time`) | at most 50 ns | 5.4 ns | 9.3 ns | 3.7 ns |
| comparator power (`comp_power`) | at most 0.10 mW | 0.018 mW | 0.016 mW | 0.023 mW |
| bsw on-resistance over 0.5 to 1.3 V (`switch_bsw`) | at most 1 kOhm | 327 Ohm | 341 Ohm | 342 Ohm |
| virtual-ground NMOS at VCMI (`switch_vg`) | at most 1 kOhm | 460 Ohm | 504 Ohm | 471 Ohm |
| REFP and REFN gates at their reference and at 0.9 V (`switch_refp`, `_refn`) | at most 1 kOhm | 314, 314 Ohm | 339, 339 Ohm | 305, 309 Ohm |
| summing-node common mode in the first phase 2 after reset (`reset_cm`) | within 50 mV | 28.4 mV | 34.0 mV | 27.7 mV |

The comparator's offset is that of the symmetric schematic; its mismatch is not yet in a row.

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
the sky130A PDK under `$PDK_ROOT`, Python 3 and pytest. Both make targets install ngspice (from
Debian's packages) and pytest where they are missing.

| command | what it does |
|---|---|
| `make convert` | runs the modulator on transistors at tt for a DC input (`VIN=0.4` by default, in volts differential) and prints the bit density and the equivalent 24-bit code |
| `make check` | the test command: the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | the measurement tests alone |

`.ci/run` calls `make check`.

## Benches

Each bench is a plain ngspice deck in `benches/` that signoff runs at each corner. The modulator
benches take the pin drive of `sources.spice`: 1 kOhm in each input leg, 200 Ohm on REFP, REFN, VCM
and VCMI, 1 MOhm across the IBIAS source, and CLK and RST through 50 Ohm with 1 ns edges. The
transient step is at most 5 ns with breakpoints at the clock edges (1 ns in the settling bench,
whose step cycle is measured), and the long benches use the KLU solver. The core time is ngspice's
analysis time of one run in the same `make check`, eight runs in parallel.

| bench | circuit and stimulus | figures | core time a run |
|---|---|---|---|
| `density` | whole modulator, 3 reset cycles, 400 cycles at `vin` | error, value, code | 476 s at tt, 480 s at ss_cold (1.18 and 1.19 s a cycle) |
| `offset` | int1, clkgen, bias and int2's sampling network, inputs at VCM, REFP = REFN = VCM, 10 cycles then the drift over 32, over Cs1/Ci1 | vos_mv | 56 s |
| `settling` | int1 with the same load, ten running cycles, then -0.8 V against y = +1 | t_settle_ns, step_gain | 48 to 64 s |
| `power` | whole modulator at -6 dBFS, 16 kHz, average over 100 cycles after 50 | total_mw | 187 s |
| `stability` | each OTA in each phase's network, Middlebrook double injection | pm_int1_deg, pm_int2_deg, pm_cm_deg | seconds |
| `startup` | whole modulator, supply and IBIAS ramp over 10 us, no reset | cm_error_mv | 130 to 141 s |
| `reset` | whole modulator, full-scale input, first phase 2 after RST | cm_error_mv | 14 to 16 s |
| `clkgen`, `ota`, `comp`, `switches` | one block with its load | the block budgets | seconds to 2 minutes |

The plan budgets 1 s of one core a modulator cycle at ss_cold. The run above took 1.19 s, and a
separate pair of density runs took 1.48 s at ss_cold and 1.56 s at tt, so the budget is not met
and stands in `signoff/pending`. The whole `make check` took 22 min 45 s on 8 cores.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block; `dsm2.spice` wires the modulator |
| `benches/` | ngspice decks, one a bench; `sources.spice` holds the pin drive of the modulator benches and `int2_input.spice` the load of int1 in the offset and settling benches |
| `papmod/measure/` | the scripts that turn simulator output into figures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | known-answer tests of the measurements; planted faults in `tests/faults/` |
| `doc/` | design review and design failures |

## Status

`signoff run signoff/papmod.toml` ends `SIGNOFF OPEN`. The modulator converts on transistors at
every corner, and the transistor rows of the specification are met on the schematic. What is not
built or not met is listed in `signoff/pending` with its reason: the model and its SNDR and
agreement rows, the decimator with its bench, reset test and flow, the layout of the first
integrator (so offset and settling are judged on the schematic), three of the four planted faults,
the datasheet, the int1 OTA's power at ff_hot, and the CPU time a cycle. The planted clock-generator
fault (`tests/faults/clkgen_nor_feedback.patch`) is caught by the gap row.

The design review is in `doc/design_review.rst` and the design failures met on the way in
`doc/failures.rst`.
