# papmod

papmod is telemetry ADC IP for a power-management chip on SKY130. It is a second-order, one-bit,
fully differential switched-capacitor delta-sigma modulator running at a 2.048 MHz clock, and a
sinc3 decimator that turns the bitstream into 24-bit words at OSR 256 (8 kS/s, 4 kHz band) or
OSR 64 (32 kS/s, 16 kHz band). Its first integrator is a Haug-Maloberti-Temes auto-zeroed
integrator, which cancels the OTA's offset and finite-gain error, because that offset reaches the
code unshaped. The analog circuits are hand-written SPICE on sky130A's nfet_01v8, pfet_01v8 and
cap_mim_m3_1, simulated in ngspice; the first integrator is drawn with klayout.db. The decimator
is SystemVerilog on sky130_fd_sc_hd, taken through the stock OpenROAD flow. A Python model of the
loop takes its parameters from the block benches and predicts SNDR. The datasheet is
`doc/datasheet.rst`.

```
INP,INN --> int1 (HMT) --v1--> int2 --v2--> comp --Y,YB--+--> BIT --> sinc3 --> DOUT[23:0], DRDY
REFP,REFN --> dac --'           dac --'                   |             ^
               ^                 ^                        |             OSR_SEL
               '------ Y, YB ----'------------------------'
CLK --> clkgen --> phi1, phi1d, phi2, phi2d and complements, to every switch and the latch
CLK, RST --> rstsync --> internal reset of int1, int2 and comp, changed at CLK fall
IBIAS --> bias --> ota (int1), ota (int2), comp       VCM 0.9 V, output common mode
                                                      VCMI 0.2 V, virtual-ground common mode
```

Both integrators delay by one sample, with a1 = 1/4, a2 = 1/2 and b2 = 1/4, so the noise
transfer function is (1 - z^-1)^2.

## Results

Every figure below comes from the last run of `.ci/run` (`make check`) in a fresh clone with HOME
empty on 2026-12-25, at the corner of its column (the commit it ran on and what changed after it
are under Benches). tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and
-40 C, and ff_hot is ff, 1.98 V and 125 C. Rows on int1 and on the whole modulator simulate int1's
capacitance-only extraction (Magic, with each transistor's fingers merged, `make extract`); every
other block is a schematic whose wire loads are set from that extraction. The `stability` rows
break each OTA's loop by injection, which a flat extracted netlist does not allow, so they run on
the schematic OTA in each phase's network.

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bit density error from ideal at +0.4 V, 400 cycles from reset (`density`) | at most 0.01 | 0 | 0 | 0 |
| bit density error at -0.6, -0.3, 0.05, 0.3 and 0.6 V, from the agreement bench's transistor runs (`transfer`) | at most 0.01 | 0.0025, 0, 0.00125, 0, 0 | | |
| input offset with the comparator's decision held at its reset value (Y = 0), mean -3 sigma and mean +3 sigma of 30 mismatch samples, extracted (`offset`) | within ±0.5 mV | -0.102, +0.065 mV | -0.095, +0.042 mV | -0.143, +0.101 mV |
| offset bench reading a 2 mV input (`offset_known`) | 1.9 to 2.1 mV | 1.981 mV | 1.970 mV | 1.973 mV |
| first integrator settling to 0.1% at -40 C and 125 C, extracted (`settling`) | at most 200 ns | 123.2, 143.6 ns | 145.5, 167.0 ns | 105.8, 124.9 ns |
| the same, int1 alone with bench phases (`settling_alone`, `signoff/int1.toml`) | at most 200 ns | 127.5, 147.1 ns | 147.8, 168.9 ns | 111.4, 129.4 ns |
| step gain at -40 C and 125 C, the state's change from one phase-2 end to the next (`step_gain`) | 0.245 to 0.255 | 0.2500, 0.2500 | 0.2500, 0.2499 | 0.2500, 0.2500 |
| settling at ss, 1.62 V, 125 C, extracted, in the modulator and int1 alone (`settling_margin`) | at most 180 ns | | 167.0, 168.9 ns | |
| settling at ss, 1.62 V, 125 C, extracted, mean -3 sigma and +3 sigma of 10 mismatch samples (`settling_mismatch`) | mean +3 sigma at most 200 ns | | 155.7, 178.2 ns | |
| step gain at -40 C and 125 C, extracted (`step_gain_margin`) | 0.247 to 0.253 | 0.2500, 0.2500 | 0.2500, 0.2499 | 0.2500, 0.2500 |
| power of the analog core, clock generator and bias at -6 dBFS (`power`) | at most 1.3 mW | 0.545 mW | | |
| phase margin, int1, int2 and common mode, schematic OTA (`stability_int1`, `_int2`, `_cm`) | at least 60, 60, 45 deg | 87.5, 76.5, 61.6 | 90.4, 79.8, 56.3 | 86.8, 75.5, 64.5 |
| output common-mode error 50 us after the supply ramp (`startup`) | at most 20 mV | 5.3 mV | 3.3 mV | 9.6 mV |
| SNDR at OSR 256, -6 dBFS, 1 kHz, model (`sndr_osr256`) | at least 84 dB | 89.3 dB | 91.1 dB | 88.1 dB |
| SNDR at OSR 64, -6 dBFS, 4 kHz, model (`sndr_osr64`) | at least 66 dB | 69.6 dB | 69.5 dB | 68.9 dB |
| model against transistors, density over 400 cycles at -0.6, -0.3, 0.05, 0.3 and 0.6 V (`agreement`) | at most 0.008 | 0, 0.0025, 0, 0, 0 | 0, 0, 0, 0.0025, 0 | 0, 0, 0, 0, 0 |
| decimator words differing from the reference, words compared (`sinc3_bench`, `sinc3_words`) | 0, at least 500 | 0, 752 | | |
| unknown output bits after reset in Icarus (`sinc3_reset`) | 0 | 0 | | |
| routing and antenna violations, worst setup and hold slack at slow and fast with 5% derate (`sinc3_route`, `_setup`, `_hold`) | 0, at least 0, at least 0 | 0, 4.37 ns, 0.164 ns | | |

The offset bench holds the comparator's decision at its reset value, Y = 0, and its figures are
of that state alone. Runs of the same deck with Y held at 1, which no bench of CI makes, read the
drawn int1 higher, while the schematic int1 reads the same in both states. The stretch offset
row (within ±0.2 mV) is met on the extraction with the decision at 0 and missed with the
decision at 1. The stretch SNDR row (90 dB at OSR 256) is missed at every corner: the model
reads above 90 dB only at ss_cold, by 1.1 dB, on a noise estimate that leaves out int1's phase-2
switches (datasheet, Noise). Both stretch rows are printed and gate nothing, and the SNDR row
would need Cs1 and C4 of about 4 pF. The model and agreement benches receive int1's extraction
through signoff's netlist, like the deck benches. The decimator rows run once, at no corner:
Icarus has none, and the flow times its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) libraries. `signoff run signoff/int1.toml` ends `SIGNOFF PASS`: zero DRC errors in the
kit's KLayout deck and Magic's rules and an LVS match for int1 and for the OTA, bsw and dac drawn
inside it, `settling_alone` at every corner, and the planted layout fault (one Cs1 unit on the
wrong plate) caught by LVS.

### Settling, its spread and the step gain

The first integrator's OTA was changed for settling over mismatch (design review, E3 and E15): its
tail is a 90 uA mirror of IB, the CMFB sets the folded sinks, and the PMOS tops carry 30 uA for
the rising slew. The bottom-plate trunks of Cs1 were shielded from the outputs (E4). Before is
commit edc797f, after is the commit of the last `.ci/run`, both extracted at ss, 1.62 V, 125 C
unless the row says otherwise.

| figure | run | before | after |
|---|---|---|---|
| settling to 0.1%, modulator | `signoff sim signoff/papmod.toml settling --corner ss_cold --at temp=125` | 193.3 ns | 167.0 ns |
| settling to 0.1%, int1 alone | `signoff sim signoff/int1.toml settling --corner ss_cold --at temp=125` | 196.5 ns | 168.9 ns |
| settling over ten mismatch samples: range, mean, sigma, mean +3 sigma | the first row's command with `--samples 10 --seed 777` | 181.0 to 203.0, 194.0, 7.8, 217.4 ns | 162.2 to 172.6, 167.7, 3.5, 178.0 ns |
| the same on the samples of `settling_mismatch` | `.ci/run` | | 155.7 ns mean -3 sigma, 178.2 ns mean +3 sigma |
| step gain at -40 and 125 C, tt, ss_cold, ff_hot, read from the rise of phase 2 | `.ci/run` | 0.2532, 0.2534, 0.2523, 0.2525, 0.2541, 0.2542 | |
| the same, read from phase-2 end to phase-2 end | `signoff sim signoff/papmod.toml settling` | 0.2512, 0.2512, 0.2509, 0.2509, 0.2514, 0.2515 | 0.2500, 0.2500, 0.2500, 0.2499, 0.2500, 0.2500 |
| output move over phase 1, before the step | `.ci/run` | | 0.75 to 0.97 mV |
| OTA power at tt, ss_cold, ff_hot, schematic | `signoff sim signoff/papmod.toml ota` | 0.269, 0.229, 0.316 mW | 0.274, 0.229, 0.324 mW |

On the schematic the same settling reads 147.6 ns (`--schematic`), so the extraction adds about
19 ns: the wiring of the summing nodes (about 100 fF to ground each), of the OTA's input, folding
and source nodes (52, 88 and 197 fF) and of the outputs. The schematic int1 carries no wire
loads, because it is the LVS reference. The group reruns behind E15 are made with `python3 -m
papmod.groups`, which reruns the sample folders of a `signoff sim` with the kit's mismatch kept on
one device group. The schematic offset of the earlier OTA (2026-12-23, `signoff sim
signoff/papmod.toml offset --schematic`) spread within -0.052 to +0.087 mV at mean -/+3 sigma,
against -0.132 to +0.168 mV extracted on that day; the schematic offset of the present OTA was not
rerun.

The block budgets are project rows, run by the same `make check`:

| figure (row) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clock non-overlap gap (`clkgen_gap`) | at least 2 ns | 5.09 ns | 7.09 ns | 4.48 ns |
| narrowest phase (`clkgen_phase`) | at least 220 ns | 235.7 ns | 232.4 ns | 236.8 ns |
| slowest phase edge (`clkgen_edge`) | at most 1 ns | 0.54 ns | 0.76 ns | 0.49 ns |
| delayed phase lag (`clkgen_lag_min`, `_max`) | 2 to 5 ns | 3.17 ns | 4.42 ns | 2.82 ns |
| clock generator power (`clkgen_power`) | at most 0.10 mW | 0.024 mW | 0.019 mW | 0.046 mW |
| OTA gain over 0.5 to 1.3 V a side (`ota_gain`) | at least 60 dB | 64.5 dB | 63.5 dB | 62.6 dB |
| OTA unity-gain frequency into int1's extracted load (`ota_gbw`) | at least 15 MHz | 22.8 MHz | 23.7 MHz | 22.7 MHz |
| int1 OTA power (`ota_power`, and `ota_power_met` at tt and ss_cold) | at most 0.30 mW | 0.274 mW | 0.229 mW | 0.324 mW, missed |
| comparator signed offset, mean -3 sigma and +3 sigma of 30 samples (`comp_offset`) | within ±10 mV | -3.87, +4.87 mV | | |
| comparator hysteresis (`comp_hysteresis`) | at most 20 mV | 0.05 mV | 0.05 mV | 0.05 mV |
| comparator decision for 0.1 mV (`comp_time`) | at most 50 ns | 5.3 ns | 9.4 ns | 3.6 ns |
| comparator power (`comp_power`) | at most 0.10 mW | 0.018 mW | 0.016 mW | 0.023 mW |
| bsw on-resistance over 0.5 to 1.3 V (`switch_bsw`) | at most 1 kOhm | 351 Ohm | 415 Ohm | 342 Ohm |
| virtual-ground NMOS at VCMI (`switch_vg`) | at most 1 kOhm | 461 Ohm | 504 Ohm | 472 Ohm |
| REFP and REFN gates at their reference and at 0.9 V (`switch_refp`, `_refn`) | at most 1 kOhm | 344, 344 Ohm | 397, 385 Ohm | 331, 331 Ohm |
| worst voltage across any bsw device over a cycle (`switch_stress`) | at most 2.0 V | 1.88 V | 1.94 V | 2.02 V, missed |
| summing-node common mode in the first phase 2 after the internal reset, worst of the pin's three times (`reset_cm`) | within 50 mV | 26.5 mV | 30.9 mV | 19.0 mV |
| highest Y over VDD from the pin's fall to the end of that phase 2, worst of the three times (`reset_y`) | at most 0.25 | 0.063 | 0.051 | 0.064 |
| reset flip-flop setup and hold against the CLK fall (`rstsync_setup`, `_hold`) | at most 5 ns each | 0.07, 0.00 ns | 0.18, 0.04 ns | 0.01, 0.00 ns |

The comparator's offset row samples at tt. A separate run at all three corners (`signoff sim
signoff/papmod.toml comp`, before its sampled row was limited to tt) gave -3.9 to +4.9 mV, the
widest at ss_cold. The two missed rows are pending (Design failures, OTA power and Voltage
stress across bsw devices). The stress row has three recorded attempts; the OTA power row had
three on the earlier OTA and none on the present one, whose 30 uA tops and 90 uA tail draw
0.297 mW at 1.98 V before any bias current. The crossings of process, supply and
temperature outside these corners are recorded in the document Crossings, whose table is of the
int1 OTA before commit ae690d7; the present OTA has not been run at these crossings.

## Pins

| pin | kind | value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 2.048 MHz, 50% duty, high is phase 1 |
| RST | input | active high, synchronous, sampled at CLK fall with 5 ns setup and 5 ns hold; the benches change it 20 ns after a CLK rise |
| INP, INN | analog input | ±0.8 V differential full scale at 0.9 V common mode |
| REFP, REFN | analog input | 1.3 V and 0.5 V |
| VCM | analog input | 0.9 V, output common mode of both OTAs |
| VCMI | analog input | 0.2 V, common mode of the virtual grounds |
| IBIAS | analog input | 10 uA into the pin |
| BIT | output | bitstream, 1 for a positive decision, read at CLK fall |
| OSR_SEL | input | 0: OSR 256, 1: OSR 64, sampled at CLK rise |
| DOUT[23:0] | output | two's complement word, ±2^23 at ±full scale, saturating |
| DRDY | output | high for one CLK period per word |

The flip-flop `rstsync` samples RST at each CLK fall, half a period from any phase 1 rise, and
its output is the internal reset of every analog block. While it is high, both integrators are
held at their operating point in each phase 2 and run phase 1 as in conversion, so the first
integrator's auto-zero and both CMFB loops have settled when reset ends, and the comparator's SR
latch holds Y = 0. The first decision counted is the one latched at the CLK rise after the first
CLK fall that samples RST low. The decimator samples RST at the same CLK fall and captures BIT at
CLK fall, and after reset or a change of OSR_SEL it holds back its first three words. RST must be
high over two CLK falls before the outputs are defined.

## Tools and set-up

The project needs the sign-off command `signoff`, which is installed on the design machines and is
not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`. It also needs ngspice with
the sky130A PDK under `$PDK_ROOT`, Python 3 with pytest, numpy and scipy, the klayout Python module
(taken from `$PYTHON_EXE` where it is set), Icarus Verilog, and OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys and OpenROAD. The make targets install ngspice and iverilog (from Debian's
packages), pytest, numpy, scipy and klayout where they are missing, and stop when `$FLOW_HOME` is
not there. `make datasheet` installs matplotlib.

| command | what it does |
|---|---|
| `make convert` | runs the modulator on transistors at tt for a DC input (`VIN=0.4` by default, in volts differential) and prints the bit density and the equivalent 24-bit code |
| `make layout` | draws int1 and its OTA, bsw and dac into `build/layout/` |
| `make extract` | extracts int1 (`signoff extract`) and merges each transistor's fingers into `build/extracted/int1_merged.spice`, the netlist that the benches simulate |
| `make check` | the test command: layout, extraction, the measurement tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | the measurement tests alone |
| `make crossings` | the block benches at the crossings outside the sign-off corners, not run by CI |
| `make plot` | the picture of the drawn int1 in `doc/` |
| `make sweep` | the model's SNDR against input level at both OSRs, with the ideal loop or with `PARAMS=` a parameter file that the model bench wrote; not run by CI |
| `make records` | the transistor records behind the datasheet's plots (overload and recovery at tt, the settling step at ss, 1.62 V, 125 C) and the model's parameters at ff_hot; not run by CI |
| `make datasheet` | the datasheet's plots, from the last `signoff run` (`RUN=`), `make records` and `make sweep` |

`.ci/run` calls `make check`. In a fresh clone with HOME empty on 2026-12-24, before the present
OTA, `make convert VIN=0.25` (19 minutes, a density of 0.6575 against 0.65625 ideal), `make layout`,
`make extract`, `make test`, `make plot` and `make sweep` ran as the table says. On 2026-12-25 the
last `.ci/run` ran `make check` in a fresh clone with HOME empty, and `make plot`, `make records`,
`make sweep` and `make datasheet` ran in the working tree on the same commit; `make convert` and
`make crossings` were not run on the present OTA.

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
| `density` | whole modulator, 3 reset cycles, 400 cycles at `vin` counted from the internal reset | error, value, code | 689 to 807 s (1.7 to 2.0 s a cycle) |
| `offset` | int1, clkgen, rstsync, bias and int2's sampling network, inputs at VCM, REFP = REFN = VCM, Y and YB held by sources at the comparator's reset preset (Y = 0), 3 cycles then the drift over 8, over Cs1/Ci1 | vos_mv | 23 to 38 s |
| `settling` | int1 with the same load, four running cycles, then -0.8 V against y = +1, read to the end of a 1.2 us phase 2 | t_settle_ns, tau_ns, slew_v_per_us, step_gain (from the phase-2 end before the step to the end of the long phase 2), phase1_move_mv (the output's move from that phase-2 end to the fall of phase 1) | 57 to 93 s; the ten `settling_mismatch` samples 10.4 core-minutes together |
| `settling` in `signoff/int1.toml` | the same step on int1 alone, phases and bias current from the bench | as `settling` | 68 to 77 s |
| `power` | whole modulator at -6 dBFS, 16 kHz, average over 100 cycles after 50 | total_mw | 265 s |
| `stability` | each schematic OTA in each phase's network, Middlebrook double injection | pm_int1_deg, pm_int2_deg, pm_cm_deg | seconds |
| `startup` | whole modulator, supply and IBIAS ramp over 10 us, no reset | cm_error_mv | 181 to 212 s |
| `reset` | whole modulator, full-scale input, the RST pin at the start, middle and end of its window, 0.5 ns steps to the end of the first phase 2 after the internal reset falls | cm_error_mv, y_peak, release_after_pin_ns | 32 to 47 s |
| `rstsync` | the reset flip-flop into its load on a 50 ns clock, setup and hold bisected at 21 ps steps | setup_ns, hold_ns, delay_ns | seconds |
| `comp` | comparator with phase 1 from the bench, trip points by bisection | offset, hysteresis, decision time, power | seconds |
| `switches` | every switch kind with its load, gear at 0.02 ns steps | resistances, stress | about 90 s |
| `clkgen`, `ota` | one block with its load | the block budgets | seconds |
| `noise` | Cs1 and Cs2 sampling through their switches, int1's OTA closed around its phase-2 capacitors, whose plates are joined to the summing node and the reference without switches, `.noise` integrated from 1 kHz | sampled and summing-node noise, estimates | seconds |
| `model` (command) | `clkgen`, `ota`, `settling`, `offset`, `comp` and `noise` at the corner, capacitor ratios from the netlists, then the model | every parameter, sndr_osr256_db, sndr_osr64_db | 2 to 3 min |
| `agreement` (command) | `clkgen`, `ota`, `settling` and `comp`, then the `density` deck at `SIGNOFF_VIN` and the model from the same reset | error (the `transfer` row at tt), density_diff and both densities | 10 to 16 min, 497 to 853 s of it the 400 cycles |
| `sinc3`, `sinc3_reset` (commands) | Icarus testbenches against the reference decimator | failures, words_checked, unknown_bits | 3 s |
| `sinc3_flow` (command) | `flow/run.py`: the stock ORFS flow on sky130hd, then timing at both corners | violations, slacks, RST's slacks | 153 s on 2 cores |
| `overload` (`records/papmod.toml`) | whole modulator, 1.1 times full scale for 100 cycles, then 0.4 V for 300 | recovery_cycles, peaks | about 15 min, not in CI |

The last `.ci/run`, in a fresh clone with HOME empty on commit ae690d7, took 51 min 43 s on 8
cores and 363 core-minutes (`time`, user and system), against the 30-minute aim and the plan's 250
core-minutes. On a machine of 2 cores that is about 198 minutes (the core-minutes over 2, plus the
longest bench, an agreement run of about 16 minutes), over CI's two hours; the cost of a cycle is
the next work on the design. Most of it is the 18 runs of 400 cycles on the extracted int1: 38
core-minutes for the three `density` runs and 179 for the fifteen `agreement` transistor runs,
whose block benches add about 22 more. The 93 offset runs took 42 core-minutes, the sixteen
settling runs 18 (10.4 of them the ten samples of the new `settling_mismatch` row), the nine
`reset` runs 6 and the rest about 58. The 400-cycle runs took 1.2 to 2.1 s of one core a cycle
with eight runs at a time, against 1.6 to 2.3 s in the run before on commit 2569f2c (59 min 46 s,
397 core-minutes). None of the solver settings that would halve a cycle held the integrator states
(Design failures, CI time), and the overrun stands in `signoff/pending`. After that run only the
documents, the datasheet's plots and the layout picture changed. The `.ci/run` on commit
25c7a0b, where only documents had changed since, gave every figure the same and took 62 min 57 s
and 440 core-minutes on 8 cores (about 236 minutes projected on 2 cores): every bench ran slower
on the same decks, the power run 438 s against 265 s and the 400-cycle runs 1.7 to 2.5 s of one
core a cycle, and the cause was not looked into. After that run only this record and the
reasons in `signoff/pending` changed.

## Model

`model/` holds the loop as its difference equations, with what the transistors add to each
integrator: the measured step gain, a leak from the OTA's gain (second order in 1/A for the
auto-zeroed first integrator, first order for the second), incomplete settling after a slew, an
input offset and white noise per sample, and a comparator offset and hysteresis. The `model`
bench (`papmod/loopbench.py`) runs the block benches at signoff's corner through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, reads the capacitor ratios from the netlists, prints
every parameter and both SNDR figures, and writes the parameters to `parameters.json` in its run
folder. SNDR takes a coherent tone, a Hann window and 2^18 samples at OSR 256 (2^16 at OSR 64)
after 1024 decisions from reset, with a fixed noise seed.

| parameter | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| int1 step gain, phase-2 end to phase-2 end | `settling` | 0.2500 | 0.2500 | 0.2500 |
| OTA gain, both integrators | `ota` | 64.5 dB | 63.5 dB | 62.6 dB |
| int1 tail time constant | `settling` | 12.6 ns | 12.4 ns | 12.7 ns |
| int1 slew rate that gives the measured settling | `settling` | 4.88 V/us | 4.10 V/us | 5.57 V/us |
| phase length | `clkgen` | 235.7 ns | 232.4 ns | 236.8 ns |
| int1 input offset | `offset` | -0.018 mV | -0.028 mV | -0.026 mV |
| int1 noise per sample, input-referred (estimate) | `noise` | 141 uV | 116 uV | 171 uV |
| int2 noise per sample (estimate) | `noise` | 171 uV | 142 uV | 211 uV |
| comparator offset, hysteresis | `comp` | 0, 0.05 mV | 0, 0.05 mV | 0, 0.05 mV |
| Cs2/Ci2, Cd2/Ci2 | `blocks/int2.spice` | 0.5, 0.25 | | |

The noise figures are estimates from `.noise`, because ngspice's transient has no device noise,
and leave out the noise of int1's phase-2 switches (datasheet, Noise).
The second integrator's OTA is the first one's design at half its current, and the model gives it
the first one's gain. The comparator's offset of the nominal schematic is zero, so the model's
comparator offset is that of a symmetric circuit. The model starts from the comparator's reset
preset, Y = 0, as the transistors do. `make sweep
PARAMS=build/records/model/spec/model/ff_hot/parameters.json`, after `make records`, gave a peak of
88.8 dB at -5 dBFS and 0 dB at about -95 dBFS at OSR 256, and 69.8 dB at -5 dBFS and 0 dB near
-80 dBFS at OSR 64. At 0 dBFS the loop overloads and the sweep reads 55 and 35 dB, which the
datasheet shows.

## Decimator

`rtl/sinc3.sv` samples RST and BIT at CLK fall, as the modulator samples RST. A bit is counted
when RST was sampled low at the fall before the one that reads it, so the bit read at the fall
that releases reset, the comparator's preset, is dropped, and the bit read at the fall that first
samples RST high is still a decision. OSR_SEL is sampled at CLK rise. The counted bits are
integrated as +1 or -1 in three 26-bit modular integrators, and three combs run at the word
rate. The word is scaled by 1/2 (OSR 256) or 32
(OSR 64), saturated to 24 bits and registered at the CLK rise that takes its last bit, with DRDY
high for the next CLK period. After reset, or a change of OSR_SEL, the count restarts and three
words are held back. The testbench (`decimator/bench.py`, `rtl/sinc3_tb.sv`) compares every word
and its cycle with a reference decimator in unbounded Python integers, on bitstreams of the model
at both OSRs, runs of all ones and all zeros across OSR_SEL changes, random streams and resets in
mid-word, with RST changed 5 ns after a CLK fall, 20 ns after a CLK rise and 5 ns before a CLK
fall. The reset test drives every input unknown until reset and counts unknown output bits.
`flow/run.py` takes the design through the stock OpenROAD flow on sky130hd with CORNERS = slow
fast and a 5% derate, 216 x 216 um at 34% utilisation, and reports the setup and hold slack of
every path from RST, which must be captured at CLK fall.

## Layout

`layout/int1.py` places the parts and draws the wires between them with straight segments in
two channels, one between the capacitor array and the switch row and one between the row and the
OTA. Each part is a file beside it, drawn with klayout.db through the primitives in
`layout/devices.py`.

| part | file | contents |
|---|---|---|
| capacitor array | `capacitors.py` | 56 units of 0.5 pF in 8 columns of 7, common-centroid for each side's ratio and for the P-N pair, a ring of 34 dummies on VSS, a ground trunk or bus beside every plate net that meets a virtual ground and between each bottom-plate trunk and its own side's output |
| switch cells | `switches.py` | bsw, dac and the bank of virtual-ground, plate and reset switches, row cells 12 um high with shared rails, the P and N halves of the bank mirrored |
| OTA | `ota.py` | input pair in two rows (ABBA over BAAB) with dummies in its own well, the tail, tops and reference interleaved in one row of 10/0.5 units with end dummies, the sinks in one row with the CMFB reference diode at its end, cascodes, CMFB capacitors and switches mirrored between P and N |

Ports are labelled on metal in the top cell. The summing-node and OTA-input nets come down from
the array on metal 4 over the switch bank, away from the clocks, which run at the far side of
the lower channel under a ground track.

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block; `dsm2.spice` wires the modulator; `wires.spice` holds the wire loads of the drawn blocks' schematic instances, and the OTA and DAC with their loads (`ota_wired`, `dac_wired`) |
| `benches/` | ngspice decks, one a bench; `clock.spice` holds the clock period, `pins.spice` the drive of the supply, reference, input and reset pins and `sources.spice` adds the bias current and the clock, `int2_input.spice` the load of int1, `int1_loads.spice` int1 seen from its OTA in each phase, `capacitors.spice` the MIM units, `settling_step.spice` the step of both settling benches |
| `layout/` | the layout scripts of int1 and its parts, and the picture renderer |
| `papmod/measure/` | the scripts that turn simulator output into figures |
| `papmod/reduce.py` | merges the fingers of each transistor in the extracted netlist |
| `papmod/loopbench.py` | the `model` and `agreement` benches: block benches at the corner, then the model |
| `model/` | the loop model, its SNDR and the amplitude sweep |
| `rtl/` | the sinc3 decimator and its two Icarus testbenches |
| `decimator/` | the reference decimator, the test vectors and the commands of the two Icarus benches |
| `flow/` | the ORFS configuration, constraints and flow script of the decimator |
| `records/` | the configuration of the transistor records behind the datasheet, outside CI |
| `signoff/` | the locked limits, the configurations of the modulator and of the drawn int1, and the pending list |
| `crossings/` | the crossings configuration and the writer of its table |
| `tests/` | known-answer tests of the measurements, the netlist merge, the model, the loop benches, the reference decimator and the flow's reports; planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and their script (`plots.py`), design review, design failures, crossings |

## Status

`signoff run signoff/int1.toml` ends `SIGNOFF PASS` and `signoff run signoff/papmod.toml` ends
`SIGNOFF OPEN`. Every part of the specification is built: the modulator converts on transistors at
every corner with its first integrator extracted, the model meets both SNDR rows and agrees with
the transistors within one decision of 400, and the decimator passes its bench, reset test and
flow. The four planted faults are caught: the clock generator's by the gap row, the layout's by
int1's LVS, Cs1 of eight units by the OSR-256 SNDR row, and the comb slip by the decimator bench.
What is not met is listed in `signoff/pending` with its reason: the int1 OTA's power at ff_hot
(three recorded attempts on the earlier OTA), the bsw voltage stress at ff_hot (three recorded
attempts), and the CPU time of the 400-cycle runs and of CI.

The design review and the design failures met on the way are in `doc/`.
