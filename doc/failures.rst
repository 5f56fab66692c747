Design failures
===============

Each entry is a failure met while building the modulator, with its cause and the fix that went in.

Plain reference gates at mid-rail
---------------------------------
With REFP = REFN = 0.9 V at ss, 1.62 V, -40 C, an 8/0.15 PMOS measured 327 kOhm and a 4/0.15 NMOS
1.05 MOhm in an operating point, so the bottom plate of the 2 pF sampling capacitor floated through
phase 2 and the offset bench read only a fraction of a real offset. The same PMOS also measured
1.13 kOhm at its own 1.3 V, over the 1 kOhm budget. Each reference gate is now a ``bsw``, which
conducts at any level from 0.5 to 1.3 V.

Bootstrapped gate drooped while held on
---------------------------------------
With the recharge PMOS of ``bsw`` at l = 0.15, its leakage drained the lifted gate at ff, 125 C
while EN stayed high, as RST holds the output shorts. The resistance at 1.3 V rose from 305 Ohm to
2.4 kOhm in 20 us. The recharge device is now l = 0.5, which holds 312 Ohm after 20 us.

Slow gate discharge raised charge injection
-------------------------------------------
A long cascode and a weak pull-down in the gate discharge of ``bsw`` made the gate fall about
0.25 ns late, while the bootstrap capacitor's bottom plate was already grounded and still tied to
the input, which pulled the input down. The output step grew from 3.9 to 11 mV on 2.3 pF. The
2/0.15 cascode and the 2 um pull-down were restored.

Switch bench printed a default value
------------------------------------
When a measure failed, the first switches bench printed ``bsw_ohm = 0`` beside the errors. The
worst value now starts from the first measured one, so a missing measure leaves no number and the
run fails.

OTA bandwidth short at ss, 125 C
--------------------------------
With an 80 uA tail the GBW into int1's phase-2 load was 13.9 MHz at ss, 1.62 V, 125 C, because
the real load with its bottom plates is about 5.5 pF rather than 4.7 pF. The tail was raised to
100 uA and the input pair widened to 300/0.5, which gives 15.9 MHz there, with the reset devices
added since (``signoff sim signoff/papmod.toml ota --corner ss_cold --at temp=125``), at 0.27 mW
at tt.

OTA gain lost at the top of the swing
-------------------------------------
The first OTA gave 50.7 dB at 1.3 V out at ss, 125 C. The stacked cascode bias left 0.28 V
across the PMOS current sources, and their cascodes went into triode. Single diodes run denser
than the cascodes, wider cascodes and a longer input device raised the least gain to 63.8 dB
at ss, 1.62 V, 125 C (same command).

Common-mode offset of the CMFB reference
----------------------------------------
The tail replica that sets the CMFB reference had narrower fingers and other drain voltages than
the tail, which left -23 to +5 mV on the output common mode. A cascode under the replica's sink,
an l = 1 tail and a trimmed replica width bring it within 6.7 mV.

Stability deck fell back to a transient operating point
-------------------------------------------------------
With four servoed OTAs the operating point failed and ngspice silently took a transient one, so
the loop gains were false. A servo gain of 1e3 and node guesses make it converge directly.

Sign of the injected current in the loop-gain deck
--------------------------------------------------
The current ratio of the double injection was first taken with the wrong sign, which showed the
common-mode loops at -180 degrees at 1 kHz. Checked against an RC loop with a known loop gain,
the ratio is the current returned over the current injected, both into the same node.

Output short held on from power-up
----------------------------------
The reset switches of the outputs are ``bsw`` gates. With RST high from power-up their enable
never fell, the bootstrap capacitors never charged, and only the PMOS halves conducted, so the
output common mode sat at 0.72 V during reset at tt. The output short and the tie to VCM now close
only in phase 1 of each reset cycle, so each bootstrap capacitor recharges in phase 2.

CMFB too slow to settle in reset
--------------------------------
The SC CMFB moves its control node by about a third of its error each cycle. From a rail at
power-up, three reset cycles left the output common mode 80 mV off at ff_hot, and the summing
nodes followed it when RST fell (reset row 82 mV). RST now ties one output to VCM and sets the
control node to the replica level, so the loop leaves reset settled. The reset row is 24 to 34 mV
at every corner.

Clock generator delay spread
----------------------------
The first delay chains of 0.42/1 inverters varied 2.3 times over process, supply and
temperature, so at ff, 1.98 V, -40 C the delayed phase lagged by 1.65 ns and the gap was 1.87 ns.
Stages of 1/2.5 devices at l = 1 vary 2.07 times. Six of them set a lag of 2.2 to 4.6 ns. The gap
chain has eight, which leaves at least 4.4 ns of gap at the signed-off corners.

Comparator latch starved
------------------------
With 1.5/1.5 PMOS diode loads the preamplifier outputs sat at 0.57 V at tt, because long
pfet_01v8 devices have a threshold near 1 V. The NMOS latch pair then had about 0.1 V of
overdrive and decisions took 32 ns. The latch has a PMOS input pair driven by the load diodes'
source-gate voltage, and a 4/1 diode drives an 8/0.3 pair, so the latch starts at 13 to 22 uA.

Comparator trip points set by the solver
----------------------------------------
At reltol = 1e-4 and a preamplifier gain of 1.4 the trip points moved by 0.3 mV with only the
saved nodes changed, so the 0.1 mV test failed. The preamplifier gain is now 6 to 8 and the deck
runs at reltol = 1e-5.

Comparator bench stepped over its stop times
--------------------------------------------
At ff, 1.62 V, 125 C a ``stop when time = t`` was stepped over, and the decisions were read late.
The bench clears old stops, stops at the first step past each time, and checks how late it was.

Modulator transient too slow for CI
-----------------------------------
A first whole-modulator run took 3.4 s of one core per cycle at tt, because a transient with no
maximum step took 1 ns steps throughout, and the default truncation tolerance cut steps at every
switch edge. A 5 ns maximum step with breakpoints at the clock edges and ``trtol=20`` in the
400-cycle benches bring it to the figures of the README's bench table. Over 12 cycles the
integrator states agree with the default tolerance within 2 mV.

Settling record ended inside the step
-------------------------------------
The first settling bench stopped exactly one period after the step cycle began, a few ns before
phase 2 fell, so the measurement found no end of the phase and failed. The record now runs 20 ns
past that period.

Settling read against the end of phase 2
----------------------------------------
The settling measurement drew its 0.1% band around the output at the end of the 235 ns phase 2.
A single pole of 30 ns, which settles in 207 ns, read 197 ns that way. The step cycle's phase 2
now lasts 1.2 us (the clock stops low after its phase 1), the band is drawn around the value at
its end, and the measurement refuses a phase shorter than four settling times. At ss, 1.62 V,
125 C the schematic read 175.7 ns before and 176.2 ns after (``signoff sim signoff/papmod.toml
settling --corner ss_cold --at temp=125``).

Comparator bench spent its time in the clock generator
------------------------------------------------------
The comparator bench ran its 48 cycles through the clock generator at reltol = 1e-5 and took
98 s, of which the comparator alone needed under 5 s. Phase 1 and its complement now come from
the bench with 1 ns edges through 50 Ohm, which brings a run to 7 s, so the offset row can hold
30 mismatch samples at each corner.

Voltage stress read from a ringing integration
----------------------------------------------
The first stress figure of the switches bench used the trapezoidal rule at 0.2 ns steps and read
2.25 V across a bsw device at ff, 1.98 V, 125 C. At 0.05 ns steps, and with gear integration at
either step, the same device reads 2.01 V, so the 0.24 V was the integration ringing at the 1 ns
edges. The bench now runs gear at 0.2 ns.

Coupling in the capacitor array moved the step gain
---------------------------------------------------
The first extracted int1 gave a step gain of 0.2613 at ss, 1.62 V, 125 C, 4.5% over Cs1/Ci1.
Removing all coupling between the array's nets from the extracted netlist gave 0.2501, so the
error came from the trunks and buses: the C4 plate AP ran beside the sampling plate BP (23.5 fF)
and the output (25 fF), so the swing of BP reached the summing node in phase 2. Every plate net
that meets a virtual ground (X, N, T, A and H) now has a ground trunk or bus on both sides, and
the step gain reads 0.2523.

OTA bench failed its first transient step
-----------------------------------------
At ss, 1.98 V, -40 C and at sf, 1.62 V, -40 C the OTA bench's power transient stopped at its
first point with "timestep too small" at VCM, found by ``make crossings``. The bsw gates held on
by the bench have no defined bootstrap charge in the operating point. A first step of 0.1 ns in
place of 2 ns lets the transient start at every corner.

OTA power at ff, 1.98 V, 125 C
------------------------------
The int1 OTA draws 0.316 mW at ff_hot against the plan's 0.30 mW. Its folded branches carry
140 uA, which is 0.277 mW at 1.98 V before any bias current, and they set the slew current
that the extracted settling at ss, 1.62 V, 125 C needs (192 ns against 200 ns). Cutting them
takes that margin, so the attempts cut only the bias branches (24 uA), each run with
``signoff sim`` of the ota bench on a copy of the blocks at ff_hot and tt:

1. The bias, cascode-bias and CMFB replica branches at half their width. The replica no longer
   tracked a tail finger, the common-mode offset moved to -22 mV and the tail current rose, so
   the OTA drew 0.342 mW at ff_hot and 0.302 mW at tt.
2. The same without the replica. The half-width diodes and mirrors no longer matched the units
   they mirror, the sinks carried more, and the OTA drew 0.347 mW at ff_hot.
3. The reference halved instead (IB1 of 5 uA from two bias units, XMB0 one 10 um finger), which
   keeps every mirror's unit and current. The OTA drew 0.306 mW at ff_hot and 0.261 mW at tt,
   with the GBW unchanged at 19.0 MHz, still 2% over.

The row stayed pending at 0.316 mW. What is left above 0.30 mW is the 14 uA of bias branches
that the mirrors need at their unit size, so the row cannot be met without taking settling
margin. The specification's power row (1.3 mW at typical) is met.

The OTA that settling over mismatch needed (Settling spread from a tail set as a difference)
carries 30 uA in each top and 90 uA in its tail, 150 uA or 0.297 mW at 1.98 V before any bias
current, and draws 0.324 mW at ff_hot on the schematic (``signoff sim signoff/papmod.toml ota
--schematic``), 0.274 mW at tt and 0.229 mW at ss_cold. No new attempt was made on this OTA. The
row stays pending at ff_hot, and ``ota_power_met`` holds it at tt and ss_cold.

Voltage stress across bsw devices
---------------------------------
The switches bench holds every bsw device to 2.0 V gate to channel and drain to source. With
the wire loads from int1's extraction the first bsw read 2.10 V at tt and up to 2.29 V at
1.98 V supply (``signoff sim signoff/papmod.toml switches``). Three causes were found and mended:

- At turn-off the discharge pull-down XMN6 emptied ``cascode`` faster than XMN5 drained the
  lifted gate, so XMN5 carried the input plus about 1 V. XMN5 is now four times XMN6.
- At turn-on XMP2 drew the gate charge from the bootstrap capacitor before XMN2 conducted, and
  the bottom plate dipped 0.35 V below ground with ``lift`` following. XMN7 now ties the bottom
  plate to the input as soon as EN rises.
- XMN7 could then raise the bottom plate before the gate, which pushed ``top`` to 2.2 V. XMP1
  is twice as wide, with its leakage over 50 us at ff, 125 C unchanged (18 mV of droop).

On-resistance rose 4 to 7% and stays under 420 Ohm. The limit is met at tt (1.88 V) and ss_cold
(1.94 V) but not at 1.98 V. The three attempts at the remaining overshoot, each read with the
bench at every 1.98 V corner:

1. Sizes alone (cascode ratio, XMN1, XMN2, XMN4, XMP3, XMP4): 2.02 to 2.10 V at ss, 1.98 V,
   -40 C. The bottom-plate dip remained.
2. XMN7 added: 2.078, 2.073 and 2.007 V at ss, 1.98 V, -40 C, at ff, 1.98 V, -40 C and at
   ff_hot. The early bottom plate drove ``top`` over.
3. XMP1 widened as well (the design as built): 2.024, 2.034 and 2.006 V at 0.2 ns steps, and
   2.025 V at ff_hot at the bench's 0.02 ns steps.

Also tried and not kept: a MOS capacitor from ``lift`` to the bottom plate (about 2.015 V), the
gate of XMP3 on ``cascode`` (2.15 to 2.30 V) and a PMOS beside XMN3 (2.003 to 2.086 V). What
remains is a few tens of mV of coupling on rail-to-rail nodes at each edge (``top`` at turn-on
while the gate is still low, a dip on ``lift``, the dac's own enable undershoot), against a limit
only 20 mV above the 1.98 V supply. The row stays pending with its figure.

Offset record shortened with a loose truncation tolerance
---------------------------------------------------------
The first shorter offset record also ran at ``trtol=20``, checked on one nominal run at tt. On
eight mismatch samples at ff_hot it moved the offset by up to 85 uV against ten settling and 32
drift cycles at the default tolerance, and the schematic's spread at ff_hot grew from 0.09 to
0.25 mV (mean plus three sigma). At the default tolerance three settling and eight drift cycles
read within 13 uV of the long record on the same samples, so the bench keeps the short record
and drops the loose tolerance.

CI time with the extracted int1
-------------------------------
Magic's extraction of int1 holds 489 transistor fingers where the schematic has about 240
devices, and the first 400-cycle run on it took 757 s of analysis at tt against 476 s on the
schematic. Four changes went in, each compared with the default settings on the same netlist:
the fingers of each transistor merged into one instance with m copies and the kit's mult (the
integrator states within 0.2 mV (v1) and 0.3 mV (v2) over 12 cycles), 10 ns steps in the
400-cycle benches (0.3 and 0.9 mV), three settling and eight drift cycles in the offset bench
(13 uV on eight mismatch samples at ff_hot) and four running cycles in the settling benches
(0.3 ns). Relaxing reltol to 2e-3, vntol and abstol, or chgtol in the 400-cycle benches, and
trtol=50, halved their time but moved v2 by 7 to 11 mV, over the 2 mV allowed, so none went in.
A bench without the clock generator was not faster, so its delay chains are not the cost. The
whole ``.ci/run`` still takes 156 to 230 core-minutes and 21 to 31 minutes on 8 cores,
against 120 core-minutes, and stays pending.

Slew rate read from the kick of the step
----------------------------------------
The first slew figure of the settling bench took the slope from 10% to 50% of the step, measured
from where the output first left its old value. In int1 the output first kicks about 90% of the
step the wrong way through Ci1 when Cs1 reaches the summing node, then slews back at about
7 V/us, so the figure read 578 V/us at tt and the model saw no slewing at all. The bench now reads
the slope where the output last passes 10% and 50% on its way to the final value, with a
known-answer test of a kicked step. The model does not know the kick, so the loop bench gives it
the slew rate at which a slew and the measured tail settle the bench's step to 0.1% in the
measured time (3.4 V/us at tt).

Comparator armed in the release cycle of the 400-cycle runs
-----------------------------------------------------------
In the density deck at tt and 0.05 V (``trtol=20``, 10 ns steps) the comparator's arm node fell
from 1.8 V to 0.1 V at the CLK rise of the release cycle. The latch then fired on v2 = 0, and Y
rose as RST fell, so the first integration after reset used Y = 1 and not the preset Y = 0. The
arm node samples RST while phase 1 is low, so the latch is blocked in the release cycle only if
phase 1 rises before RST falls. RST fell 20 ns after the CLK rise and phase 1 rose 13.5 ns after
it at tt and 18.8 ns at ss_cold, a margin of 1.2 to 1.6 ns there. The agreement bench at first
read Y in the first phase 2 after release from each transistor run and gave the model that
decision.

RST is now retimed inside the IP. The flip-flop ``rstsync`` samples the pin at each CLK fall, half
a period from any phase 1 rise, and drives every internal reset, so the arm node sees the
internal reset change about 0.9 ns after a CLK fall and some 240 ns before the next phase 1 rise.
The reset bench holds Y under a quarter of the supply from the pin's fall to the end of the first
phase 2 after release, at 0.5 ns steps, with the pin at the earliest, nominal and latest times of
its window. The model starts from the preset Y = 0 and the agreement bench no longer reads the
first decision.

Summing node off in the first phase 2 after a late release
----------------------------------------------------------
With the internal reset falling at a CLK fall, the integrators left reset about 4 ns before phase
1 ended. Their reset shorted the outputs and held the OTA inputs in phase 1, so the output short's
injection and the start of the auto-zero came in those last nanoseconds, the CMFB could not settle
them before phase 1 ended, and the first phase 2 began with the outputs off their common mode.
The summing-node common mode then read 52.3 mV at ff_hot on the extracted int1 (36.5 mV on the
schematic), over the 50 mV row, against 33.2 mV with the old release in mid phase 1. Both
integrators now hold their reset only in phase 2 of each reset cycle: the summing nodes, the OTA
inputs and the capacitor plates at VCMI and the outputs shorted. Phase 1 of every reset cycle runs
as in conversion, with the auto-zero of int1 and the CMFB's sampling, so the release itself moves
no switch. The row reads 29.0, 35.6 and 25.1 mV at tt, ss_cold and ff_hot, extracted
(``signoff sim signoff/papmod.toml reset``). In int1's drawn switch bank the four pairs of reset
devices moved from RST to the phase-2 reset, the reset NAND took P2 for P1, and the two enables
swapped tracks, which moved the extracted nominal offset at tt from +0.028 to -0.022 mV (the
offset bench, ``--samples 0``); the schematic's is 0.4 uV either way.

Solver stalled on the settling bench
------------------------------------
After that change the settling bench at tt, 125 C ran for over 30 minutes on the extracted int1,
with KLU holding its steps near 36 ps from the first nanosecond. The schematic, the earlier
extraction and int1 alone (``signoff/int1.toml``) ran in one to two minutes. The default solver ran
the same deck in 100 s with 166.5 ns against the earlier 166.2 ns, so the settling bench no longer
uses KLU. The agreement bench, which runs the settling deck first, had stopped at its 30-minute
limit for the same reason.

Reset flip-flop bench stopped at its end time
---------------------------------------------
The bisection of the flip-flop's setup and hold ran each probe with 20 ps steps to a stop time on
the same grid as the source corners. Some probes ended with "timestep too small" at the stop time,
after the whole record had been written, because the accumulated time landed a rounding error short
of the last breakpoint. The bench steps at 21 ps, and 320 probes over the window ran without it.

Decimator counted the reset preset
----------------------------------
The decimator sampled RST at CLK rise and integrated the bit read at the CLK fall of the first cycle
with RST low. That bit is the comparator's preset, one cycle before the modulator's first counted
decision. It reached only held-back words but moved every word boundary one cycle against the
analog. The decimator now samples RST at CLK fall, as the analog does, and counts a bit only when
RST was sampled low one fall earlier; known-answer tests release reset at both ends and the middle
of the pin's window.

Model fault voided at ss_cold
-----------------------------
In the first ``.ci/run`` with the model, the planted fault of Cs1 made of eight units was not
caught. With twice the sampling capacitor at ss, 1.62 V, -40 C the first integrator's step took
longer than a quarter of the settling bench's 1.2 us phase, the settling measurement refused the
reading, the model bench stopped, and the row had no value at that corner, so no item went from
pass to fail. The loop bench now runs the settling deck again with a 6 us phase when the first
reading is refused, and only then, so the clean runs are unchanged.

Settling spread from a tail set as a difference
-----------------------------------------------
The first OTA let the CMFB set the tail, which then carried twice the difference of the 70 uA sinks
and the 20 uA tops. An error of the sinks' reference chain (XMPR1 and its NMOS diode, one finger
each) reached the tail 1.4 times over, and the tops' error moved both the tail and the rising slew.
Extracted at ss, 1.62 V, 125 C, ten mismatch samples spread 181 to 203 ns against 200 ns (design
review, E15). The tail is now a mirror of IB, the CMFB sets the sinks, and the tops carry 30 uA for
the rising slew, so the sinks and their reference move only the output common mode.

Summing node dipped with the CMFB on the sinks
----------------------------------------------
With the sinks under the CMFB and the 0.1 pF sensing capacitors of the first CMFB, the summing
node's common mode in the first phase 2 after reset read 52 mV from VCMI at ss_cold and 46 mV at tt
on the schematic (``reset_cm``, limit 50 mV), against 37 and 23 mV before. While one side slews, its
folding node jumps by about 0.8 V with the cascode off, and the sinks' gate-drain capacitance pulled
the control node up against the sensing capacitors, so the sinks pulled harder and the output common
mode fell 63 mV. A tail of 80 uA, which made the sinks' current equal the replica's, left it at
54 mV. Sensing capacitors of 0.2 pF hold the control node and give 28 mV at ss_cold; the
sampling capacitors stay at 0.2 pF, since 0.4 pF changed nothing.

Step gain read from the rise of phase 2
---------------------------------------
The settling bench took the step from the output at the 50% point of phase 2's rise. By then the
output had run open through the non-overlap gap, where the opening switches of phase 1 and its
delayed copy move it, and had started its kick through Ci1, so the schematic read 0.2571 at ff,
125 C. The state's change from one phase-2 end to the next reads 0.2500 on the same record.

Cs1 bottom plate beside its own output
--------------------------------------
Read from phase-2 end to phase-2 end, the extracted int1 still gave 0.2509 to 0.2515, 0.4 to 0.6%
over Cs1/Ci1, and the output moved 2.4 to 3.2 mV over phase 1 where the schematic moves under
0.5 mV. Taking groups of couplings out of the extracted netlist at ff, 125 C named the cause: the
trunks of BP and BN ran beside OUTP and OUTN, 27 fF a side, and without those four couplings the
gain read 0.24996. The array now keeps a ground trunk between a B trunk and its own side's OUT
trunk, which leaves 4.7 fF, and the extraction reads 0.2499 to 0.2500.
