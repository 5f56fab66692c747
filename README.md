# papmod

papmod is telemetry ADC IP for a power-management chip on SKY130. It is a second-order, one-bit,
fully differential switched-capacitor delta-sigma modulator running at a 2.048 MHz clock, with a
Haug-Maloberti-Temes auto-zeroed first integrator so that the OTA's offset and finite gain do not
reach the code. A sinc3 decimator in SystemVerilog turns the bitstream into 24-bit words at
OSR 256 or 64. The analog circuits are hand-written SPICE on sky130A's nfet_01v8, pfet_01v8 and
cap_mim_m3_1, simulated in ngspice.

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

RESULTS_TABLE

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

BENCH_TABLE

## Repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block; `dsm2.spice` wires the modulator |
| `benches/` | ngspice decks, one a bench; `sources.spice` holds the pin drive shared by the modulator benches |
| `papmod/measure/` | the scripts that turn simulator output into figures |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | known-answer tests of the measurements; planted faults in `tests/faults/` |
| `doc/` | design review and design failures |

## Status

STATUS_TEXT
