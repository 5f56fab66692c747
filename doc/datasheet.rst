papmod telemetry ADC
====================

papmod converts a differential voltage of up to ±0.8 V at 0.9 V common mode into 24-bit words,
for telemetry in a power-management chip on SKY130. A second-order, one-bit, fully differential
switched-capacitor delta-sigma modulator samples at the 2.048 MHz bench clock, and a sinc3
decimator turns its bitstream into words at 8 kS/s (OSR 256, 4 kHz band) or 32 kS/s (OSR 64,
16 kHz band). The first integrator is a Haug-Maloberti-Temes auto-zeroed integrator, which
stores the OTA's offset on a capacitor in one phase and cancels it in the other, because the
first integrator's offset reaches the output unshaped. The IP has no trim.

.. code-block:: text

   INP,INN --> int1 (HMT) --v1--> int2 --v2--> comp --Y,YB--+--> BIT --> sinc3 --> DOUT[23:0], DRDY
   REFP,REFN --> dac --'           dac --'                   |             ^
                  ^                 ^                        |             OSR_SEL
                  '------ Y, YB ----'------------------------'
   CLK --> clkgen --> phi1, phi1d, phi2, phi2d and complements, to every switch and the latch
   CLK, RST --> rstsync --> internal reset of int1, int2 and comp, changed at CLK fall
   IBIAS --> bias --> ota (int1), ota (int2), comp

The analog blocks are transistor circuits on sky130A's nfet_01v8, pfet_01v8 and cap_mim_m3_1.
The first integrator, with its OTA, switches and capacitor array, is drawn (287 x 353 um); the
other blocks are schematics. The decimator is synthesisable SystemVerilog on sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Kind
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 2.048 MHz, 50% duty; high is phase 1
   * - RST
     - input
     - active high, synchronous, sampled at CLK fall; setup 5 ns and hold 5 ns against that
       edge
   * - OSR_SEL
     - input
     - 0 selects OSR 256, 1 selects OSR 64
   * - INP, INN
     - analog input
     - ±0.8 V differential full scale at 0.9 V common mode
   * - REFP, REFN
     - analog input
     - 1.3 V and 0.5 V
   * - VCM
     - analog input
     - 0.9 V, output common mode of both OTAs
   * - VCMI
     - analog input
     - 0.2 V, common mode of the virtual grounds
   * - IBIAS
     - analog input
     - 10 uA into the pin
   * - BIT
     - output
     - bitstream, 1 for a positive decision, valid 50 ns after CLK rises, read at CLK fall
   * - DOUT[23:0]
     - output
     - two's complement word, ±2^23 at ±full scale, saturating at 2^23 - 1 and -2^23
   * - DRDY
     - output
     - high for one CLK period when a new word is on DOUT

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corners simulated
   * - supply
     - 1.62 to 1.98 V
     - 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot)
   * - temperature
     - -40 to 125 C
     - 27 C (tt), -40 C (ss_cold), 125 C (ff_hot); settling at both ends on each
   * - process
     - sky130A tt, ss, ff
     - passives high at ss, low at ff
   * - reference REFP - REFN
     - 0.8 V through 200 Ohm
     - as given
   * - input source
     - 1 kOhm in each leg
     - as given

Operation
---------

Both integrators delay by one sample. With a1 = 1/4, a2 = 1/2 and b2 = 1/4 the loop has the noise
transfer function (1 - z^-1)^2. CLK high is phase 1, in which the first integrator samples the
input onto Cs1 (2 pF a side), holds its output through C3 and stores the OTA's error on C4, and
the comparator latches. CLK low is phase 2, in which Cs1 moves to REFP or REFN as the last
decision selects and its charge goes into Ci1 (8 pF), with C4 in series with the OTA input so
that the summing node sits at a near-ideal virtual ground. The second integrator samples v1 in
phase 1 and integrates it in phase 2.

RST is sampled at each CLK fall, half a period from any phase 1 rise, by a flip-flop inside the
IP whose output resets every analog block; the decimator samples it at the same edge. It may
change anywhere from 5 ns after one CLK fall to 5 ns before the next. While the internal reset is
high, both integrators are held at their operating point in each phase 2 and run phase 1 as in
conversion, the comparator's SR latch holds Y = 0 and the decimator is held. The first decision
counted is the one latched at the CLK rise after the first CLK fall that samples RST low, and
BIT is read at each CLK fall. RST must be high over two CLK falls before the outputs are
defined.

The decimator captures BIT at each CLK fall and maps it to +1 or -1. Three 26-bit integrators
run at the clock rate and three combs at the word rate. The result is scaled by 1/2 at OSR 256
and by 32 at OSR 64 and saturated to 24 bits. Each word is registered at the CLK rise that takes
its last bit, and DRDY is high for the following CLK period. After reset, and after any change
of OSR_SEL, the decimation count restarts and the first three words are held back, since the
combs still hold partial sums. OSR_SEL is sampled at the CLK rise and should change 20 ns after
it. The decimator's first integrated bit is the modulator's first counted decision.

Performance
-----------

Every figure is from ``signoff run signoff/papmod.toml`` in the last ``.ci/run``, at the corner of
its column: tt is 1.8 V and 27 C, ss_cold is ss, 1.62 V and -40 C with passives high, and ff_hot
is ff, 1.98 V and 125 C with passives low. A figure of one column only is judged at that corner
(power at tt, as the specification states it) or at no corner (the decimator's rows). The
decimator's slacks are the worse of the flow's slow and fast libraries. Its setup slack is the
path from RST at the slow library, which the pin's 5 ns of setup before the CLK fall bounds.

.. list-table::
   :header-rows: 1
   :widths: 34 13 15 13 13 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Input-referred offset, decision held at its reset value (Y = 0), mean -/+ 3 sigma of 30
       mismatch samples
     - within ±0.5 mV
     - -0.102, +0.065 mV
     - -0.095, +0.042 mV
     - -0.143, +0.101 mV
     - extracted int1
   * - Offset, stretch
     - within ±0.2 mV
     - met with Y = 0, missed with Y = 1
     - met with Y = 0, missed with Y = 1
     - met with Y = 0, missed with Y = 1
     - extracted int1
   * - Bit density error at +0.4 V, 400 cycles from reset
     - at most 0.01
     - 0
     - 0
     - 0
     - transistors, int1 extracted
   * - Bit density error at -0.6, -0.3, 0.05, 0.3, 0.6 V, the agreement bench's runs
     - at most 0.01
     - 0.0025, 0, 0.00125, 0, 0
     -
     -
     - transistors, int1 extracted
   * - First integrator settling to 0.1% at -40 C and 125 C
     - at most 200 ns
     - 123.2, 143.6 ns
     - 145.5, 167.0 ns
     - 105.8, 124.9 ns
     - extracted int1
   * - Step gain of the first integrator at -40 C and 125 C (Cs1/Ci1), phase-2 end to phase-2 end
     - 0.245 to 0.255
     - 0.2500, 0.2500
     - 0.2500, 0.2499
     - 0.2500, 0.2500
     - extracted int1
   * - First integrator settling to 0.1% at ss, 1.62 V, 125 C, mean -/+ 3 sigma of 10 mismatch samples
     - +3 sigma at most 200 ns
     -
     - 155.7, 178.2 ns
     -
     - extracted int1
   * - SNDR at OSR 256, -6 dBFS, 1 kHz
     - at least 84 dB
     - 89.3 dB
     - 91.1 dB
     - 88.1 dB
     - model
   * - SNDR at OSR 256, stretch
     - at least 90 dB
     - missed
     - missed (see Noise)
     - missed
     - model
   * - SNDR at OSR 64, -6 dBFS, 4 kHz
     - at least 66 dB
     - 69.6 dB
     - 69.5 dB
     - 68.9 dB
     - model
   * - Model against transistors, density at five DC inputs (largest)
     - at most 0.008
     - 0.0025
     - 0.0025
     - 0
     - model and transistors
   * - Power of the analog core, clock generator and bias at -6 dBFS
     - at most 1.3 mW
     - 0.545 mW
     -
     -
     - transistors, int1 extracted
   * - Phase margin, int1 OTA loop
     - at least 60 deg
     - 87.5
     - 90.4
     - 86.8
     - schematic OTA
   * - Phase margin, int2 OTA loop
     - at least 60 deg
     - 76.5
     - 79.8
     - 75.5
     - schematic OTA
   * - Phase margin, common-mode loops
     - at least 45 deg
     - 61.6
     - 56.3
     - 64.5
     - schematic OTA
   * - Output common-mode error 50 us after the supply ramp
     - at most 20 mV
     - 5.3 mV
     - 3.3 mV
     - 9.6 mV
     - transistors, int1 extracted
   * - Decimator words differing from the reference
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Decimator words compared
     - at least 500
     - 752
     -
     -
     - RTL in Icarus
   * - Unknown output bits after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Routing and antenna violations
     - 0
     - 0
     -
     -
     - OpenROAD flow
   * - Worst setup and hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 4.37, 0.164 ns
     -
     -
     - OpenROAD flow

The offset is read with the comparator's decision held at its reset value, Y = 0, and REFP =
REFN = VCM. Runs of the same deck with Y held at 1, which no bench of CI makes, read the drawn
int1 higher, while the schematic int1 reads the same in both states. The offset figures above
are of the decision at 0, and the stretch offset row is missed with the decision at 1.

The int1 OTA's own power (0.324 mW at ff_hot against the 0.30 mW budget, met at tt and ss_cold)
and the voltage across bsw devices (2.025 V at ff_hot against 2.0 V) are block budgets that are
not met. The design failures record three attempts on the stress, and three on the power of the
earlier OTA, whose tail was set by the CMFB and whose tops carried 20 uA. Every other block
budget is met, and the README lists them with their figures.

Dynamic range
-------------

With the block parameters of ff_hot the model's SNDR peaks at 88.8 dB at -5 dBFS at OSR 256 and
69.8 dB at OSR 64, and falls to 0 dB near -95 dBFS and -80 dBFS. At 0 dBFS the loop overloads,
and the SNDR falls to 55 and 35 dB. The sweep runs in 5 dB steps and is not part of CI.

Beyond full scale
-----------------

The loop overloads above about 0.9 of full scale. In one transistor run at tt with 0.88 V (1.1
times full scale) for 100 cycles from reset, the bitstream was all ones and both integrators
swung to about 1.75 V differential, the limit of their outputs. When the input came back to
0.4 V, the bitstream held its ones for 24 more decisions while the integrators unwound, then
converted again, with a density of 0.763 over the 300 decisions after the input returned against
0.75 ideal (``signoff sim records/papmod.toml overload --corner tt``, ``make records``, not run
in CI). Negative overload holds zeros in the same way.

The decimator's 26-bit registers do not wrap at full scale: a window of all ones reads 2^23 - 1
and a window of all zeros -2^23 at both OSRs, and every word whose window reaches into an
overload is saturated or pulled towards full scale. The sinc3 window spans three words, so the
words after the input returns are correct once their window has passed the overload and the 24
held decisions, from the fourth word after the return at OSR 64 and from the third or fourth at
OSR 256.

Noise
-----

ngspice's transient has no device noise, so the noise in the model is an estimate from
``.noise`` runs of the ``noise`` bench at each corner, referred to each integrator's input per
sample. Cs1 samples in phase 1 through a bootstrapped input device and a virtual-ground device,
and the integrated noise across it is the kT/C figure. C4, of the same size and with the same
switches, is taken to add as much. The summing nodes of the first integrator are integrated in
phase 2 with its OTA closed around its capacitors, and that phase-2 network joins the
capacitors' plates to the summing nodes and the reference without switches, so the noise of
int1's phase-2 switches is left out of the estimate. The switches are most resistive at
ss_cold (the README's block budgets), where the estimate reads lowest, so that column is the
least certain. A static ``.noise`` also counts the OTA's low-frequency noise, which the
auto-zero partly removes. The second integrator's Cs2 is counted in both phases. The figures
below are from the ``model`` runs of the last ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Estimate (uV rms per sample)
     - tt
     - ss_cold
     - ff_hot
   * - across Cs1, one side, phase 1
     - 44.9
     - 37.5
     - 54.9
   * - summing nodes, differential, phase 2
     - 108.1
     - 88.3
     - 130.7
   * - first integrator, differential, referred to the input
     - 140.6
     - 115.8
     - 170.8
   * - second integrator, referred to its input
     - 171.0
     - 142.1
     - 211.1

At OSR 256 the first integrator's estimate gives 8.8 uV (tt) to 10.7 uV (ff_hot) in band
against a -6 dBFS input of 0.283 V rms. The 90 dB stretch row is missed at every corner: the
model reads above it only at ss_cold, by 1.1 dB, on the estimate that leaves out the phase-2
switches. It would need the noise of about 4 pF for Cs1 and C4.

Plots
-----

Each plot is made by ``doc/plots.py`` (``make datasheet``) from the run named under it, and
the PNG files in ``doc/`` are its output.

.. figure:: spectrum.png

   Output spectrum of the model at both OSRs, -6 dBFS, with the parameters that the block
   benches gave at ff_hot (``make records``). The dashed line is the band edge.

.. figure:: dynamic_range.png

   SNDR of the model against input level at both OSRs, with the ff_hot parameters
   (``make sweep PARAMS=build/records/model/spec/model/ff_hot/parameters.json``). The lines mark
   84 and 66 dB.

.. figure:: transfer.png

   Bit density error against DC input over 400 cycles from reset, transistors and model, from
   the ``agreement`` runs of the last ``.ci/run``.

.. figure:: offset.png

   Offset of the extracted int1 over 30 mismatch samples at ff_hot, decision held at Y = 0, from
   the ``offset`` runs of the last ``.ci/run``.

.. figure:: settling.png

   The first integrator's largest step on the extracted int1 at ss, 1.62 V, 125 C
   (``make records``), and its error from the settled value.

.. figure:: overload.png

   Bit density of the last 32 decisions with 1.1 times full scale for 100 cycles, then 0.4 V,
   at tt (``make records``).

.. figure:: int1_layout.png

   int1 as drawn: the capacitor array above, the switch row, the OTA below (``make plot``).

Open items
----------

These stay open in ``signoff/pending``:

- the int1 OTA's power at ff_hot, 0.324 mW against 0.30 mW;
- the voltage across bsw devices at ff_hot, 2.025 V against 2.0 V, and 2.076 V at the 1.98 V,
  -40 C crossings (``make crossings`` on the OTA before commit ae690d7);
- the CPU time: the 400-cycle runs took 1.2 to 2.5 s of one core a cycle against 1 s, and the
  whole of CI 52 to 63 minutes and 363 to 440 core-minutes on 8 cores against 30 minutes, in
  the last two runs of ``.ci/run`` (README, Benches).
