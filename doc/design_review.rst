Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below gives the failing case, its severity, the fix taken into the design, and the
test or run that covers it. Rows R1 to R10 are the first review. Row S1 is a case from a second
review of the plan, checked against the circuits as built. Rows B1 to B3 are faults of the same
kind found while the first circuits were simulated, kept here because they changed the plan. Rows
C1 to C9 are the review of the work on corners, mismatch and the drawn first integrator. Rows D1 to
D3 are faults found while the model and the decimator were built. Rows E1 to E17 are the review of
the landed design, read from its circuits, layout, benches and CI runs; E1, E3, E4, E7, E11 and E15
are taken here, and the others wait for the work that answers them. Row F1 corrects the
documents alone, and its state reads *mended*.

The state column reads *covered* when the named bench runs in CI at every corner and holds its
row, and *pending* when the figure is measured but listed in ``signoff/pending`` with its reason.
Benches that hold int1 simulate its extracted layout; the other blocks are schematics with wire
loads set from that extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The OTA's PMOS pair at a 0.5 V input common mode cannot bias at ss, -40 C, 1.62 V:
       its source would sit above the supply.
     - serious
     - VCMI is 0.2 V. The pair is 300/0.5 with each device's body tied to its common source,
       so there is no body effect.
     - ``ota`` bench rows (gain over 0.5 to 1.3 V a side, GBW into int1's phase-2 load) and the
       ``stability`` rows, every corner.
     - covered
   * - R2
     - A plain transmission gate passing 0.75 to 1.05 V is open at ss_cold (660 kOhm at 0.9 V).
     - serious
     - ``bsw``, a transmission gate with its NMOS gate bootstrapped to the input plus VDD, at
       every node that can sit between 0.6 and 1.2 V.
     - ``switches`` bench rows (bsw over 0.5 to 1.3 V, the virtual-ground NMOS, both reference
       gates), every corner.
     - covered
   * - R3
     - A reset that shorts the integrating capacitors leaves the summing nodes near the output
       common mode, with the input pair off, when RST falls.
     - serious
     - RST holds the summing nodes and the switched plates of C3 and C4 at VCMI, shorts the
       outputs, ties them to VCM and presets the CMFB control node to its replica level (rows B1
       and B2).
     - ``reset`` bench row, summing-node common mode within 50 mV of VCMI in the first phase 2
       after RST falls, every corner.
     - covered
   * - R4
     - 25-bit decimator registers wrap at positive overload (766 ones make +2^24).
     - serious
     - 26-bit integrators and combs with saturation after scaling.
     - ``sinc3`` bench: runs of all ones and all zeros of at least four words at both OSRs, with
       OSR_SEL changed inside them in both directions, against the reference decimator in
       unbounded integers. A copy with 25-bit registers gave 11 failing words.
     - covered
   * - R5
     - C4 in the signal path halves the charge, so a1 becomes 1/8.
     - serious
     - Ci1 runs from the summing node X to the output. C4 sits between X and the OTA input and
       carries no signal charge.
     - ``settling`` bench prints ``step_gain``, held to 0.25 within 2% by a project row.
     - covered
   * - R6
     - The last latch decision in reset sees v2 = 0 exactly and stays metastable, closing both
       reference gates.
     - minor
     - RST presets the SR latch to Y = 0. Each reference gate is enabled by Y and not YB (or YB
       and not Y) with phi2d, through inverters that trip well below mid-rail, so a metastable
       latch closes neither.
     - ``density`` and ``agreement`` count from the first decision after the internal reset
       falls, and ``agreement`` includes 0.05 V. The ``reset`` bench holds Y low through the first
       phase 2 after release (row E1).
     - covered
   * - R7
     - A signed figure read by a lone-max row passes by being negative.
     - minor
     - Rows read magnitudes. Signed values are printed under names that no row reads.
     - Known-answer tests of each measurement with a positive and a negative error
       (``tests/test_measure.py``). The ``agreement`` bench prints ``density_diff`` as a
       magnitude and ``density_diff_signed`` beside it.
     - covered
   * - R8
     - The planted fault "Cs1 halved" moves SNDR by 1 dB and fails no row.
     - serious
     - The model fault is Cs1 of eight units (a1 = 1/2) in the schematic and the layout script.
       The capacitor array takes its height from the layout script's table, so the patched int1
       is drawn with eight units a side and still matches its schematic.
     - ``[[fault]]`` failing ``sndr_osr256``, rebuilt by ``make extract``. Recorded first with
       the patch applied in a copy (``signoff sim signoff/papmod.toml model --corner tt``): the
       settling bench read a step gain of 0.504, and the model gave 56.2 dB at OSR 256 and
       28.7 dB at OSR 64, against 89.6 and 69.7 dB without it. The model with those parameters
       and b2 set back to 2 a1 a2 gave 76.3 and 69.7 dB, so most of the loss comes from
       b2 = a1 a2, which puts both poles of the loop filter on the unit circle.
     - covered
   * - R9
     - GBW falls to about 9 MHz at ss, 125 C, and 0.1% settling takes over 200 ns.
     - serious
     - GBW at least 15 MHz into int1's phase-2 load at ss, 1.62 V, 125 C. The OTA has a 90 uA
       tail mirrored from IB (row E3).
     - The locked ``settling`` row at -40 and 125 C on every corner, on the extracted int1, and
       ``settling_alone`` in ``signoff/int1.toml``. At ss, 1.62 V, 125 C the schematic reads
       147.6 ns and the extraction 167.0 ns, 168.9 ns for int1 alone (README, results).
     - covered
   * - R10
     - CI time: 23 runs of 400 cycles and 90 offset runs at about 1 s a cycle.
     - serious for the aim
     - A maximum transient step of 10 ns with breakpoints at the clock edges and ``trtol=20`` in
       the 400-cycle benches, a short offset record, and int1's extraction simulated with its
       fingers merged (row C5).
     - README, bench table: with int1 extracted and the model's fifteen agreement runs in, the
       400-cycle runs take 1.4 to 1.9 s of one core a cycle, and the whole ``.ci/run`` 387
       core-minutes and 53 min 3 s on 8 cores.
     - pending, over the 1 s budget
   * - S1
     - The offset bench sets REFP = REFN = VCM = 0.9 V. At ss_cold the plain reference gates
       do not conduct there, the bottom plate of Cs1 follows its top plate, and an offset reads
       about six times low.
     - serious
     - Each reference gate is a ``bsw``, which conducts from 0.5 to 1.3 V.
     - ``switches`` rows read each reference gate at its own reference and at 0.9 V. The project
       row ``offset_known`` reads a 2 mV input through the offset bench as 2 mV.
     - covered
   * - B1
     - A ``bsw`` whose EN is held high from power-up never charges its bootstrap capacitor, so
       the reset switches of the outputs conduct only through their PMOS.
     - serious
     - The reset output switches close only in phase 1 of each reset cycle, so the bootstrap
       recharges in phase 2.
     - ``reset`` bench, which starts with RST high.
     - covered
   * - B2
     - The SC CMFB moves its control node by a third of its error each cycle, so from a rail at
       power-up three reset cycles leave the output common mode far from VCM.
     - serious
     - RST ties one output to VCM through a ``bsw`` and sets the CMFB control node to the replica
       level.
     - ``reset`` bench, and ``startup`` without any reset.
     - covered
   * - B3
     - The plain PMOS reference gate measures 1.13 kOhm at its own 1.3 V at ss_cold, over the
       1 kOhm budget. The plan's note that plain PMOS gates may stay does not hold.
     - minor
     - As S1.
     - ``switches`` row ``switch_refp``.
     - covered
   * - C1
     - The comparator's offset is zero in every row because the schematic is symmetric, while
       mismatch gives it about 1.6 mV of sigma.
     - minor
     - A sampled row on the comparator's signed offset.
     - Project row ``comp_offset``: 30 mismatch samples at each corner, mean minus and plus three
       sigma within 10 mV.
     - covered
   * - C2
     - Nothing checks the voltage across devices. At 1.98 V supply some bsw devices see more than
       2.0 V at each edge.
     - serious
     - The switches bench prints the worst gate-to-channel and drain-to-source voltage of every
       bsw device over a cycle. The discharge cascode of bsw is made four times stronger than its
       pull-down, and a second path holds the bottom plate to the input while the gate charges.
     - Project row ``switch_stress``, 2.0 V at most, every corner; ``make crossings`` at the
       high-supply crossings.
     - pending at 1.98 V
   * - C3
     - The extracted summing-node, OTA-input and output wiring of the drawn int1 eat the 12%
       settling margin at ss, 1.62 V, 125 C.
     - serious
     - The schematic and extracted figures are reported side by side. The capacitor array
       shields every plate net that meets a virtual ground, which also removed a 4.5% step-gain
       error from coupling.
     - Locked ``settling`` on the extracted int1 and ``settling_alone`` in ``signoff/int1.toml``:
       171.4 ns on the schematic, 192.9 ns extracted and 196.2 ns alone.
     - covered
   * - C4
     - Estimated bottom-plate parasitics differ between files (1.6% of a MIM in the integrators,
       15% in the OTA and stability benches).
     - minor
     - Every remaining estimate is set from the capacitance of the same net in int1's extraction,
       and says so beside it.
     - ``blocks/wires.spice``, ``blocks/int2.spice``, the ``ota`` and ``stability`` benches.
     - covered
   * - C5
     - The cost of ``make check`` leaves no room for the model's agreement runs.
     - serious for the aim
     - A shorter offset record (3 settling and 8 drift cycles at the default tolerance), 10 ns
       steps in the 400-cycle benches, the comparator clocked from the bench, and int1's
       extraction simulated with each transistor's fingers merged. Each change was held to 2 mV
       of integrator state over 12 cycles, or to the offset within 13 uV. The agreement bench
       reruns only clkgen, ota, settling and comp.
     - README, bench table with each bench's core time and the total of ``make check``: 387
       core-minutes with the agreement runs in, against 250.
     - pending
   * - C6
     - The settling figure drew its band around the end of phase 2, so a response still moving
       passes.
     - serious
     - The step cycle's phase 2 lasts 1.2 us, the band is drawn around its end, and a phase
       shorter than four settling times is refused.
     - Known-answer tests with a 30 ns single pole (207 ns, and refused when cut by a 235 ns
       phase); 175.7 ns before and 176.2 ns after on the schematic at ss, 1.62 V, 125 C.
     - covered
   * - C7
     - A row on the offset's magnitude folds the distribution, so a 3.6 mV sigma would pass a
       10 mV row.
     - minor
     - The comparator bench prints the signed offset, half the sum of its trip points.
     - As C1.
     - covered
   * - C8
     - Cutting the OTA's current to meet the plan's 0.30 mW takes the settling margin that the
       extraction needs.
     - minor
     - The main branches keep their current. Three attempts on the bias branches are recorded
       in the design failures; the best reached 0.306 mW at ff_hot.
     - Project row ``ota_power``, pending at 0.324 mW at ff_hot with the OTA of row E3, and
       ``ota_power_met`` at tt and ss_cold; the specification's power row is met.
     - pending
   * - C9
     - The drawn int1 needs its own limits with corners and a row on the block alone.
     - minor
     - ``signoff/int1.limits.toml`` is copied from the lock and included by ``signoff/int1.toml``.
     - ``signoff run signoff/int1.toml``: DRC, LVS, ``settling_alone`` and the layout fault.
     - covered
   * - D1
     - In one 400-cycle run at the benches' loose tolerance the comparator's arm node fell at the
       clock edge of the release cycle, so Y left reset as 1 and the first integration used the
       other reference. A model started from the preset then differs in its first decisions.
     - minor
     - At first the agreement bench gave the model the transistor run's first decision. The
       cause is the race of row E1, and its fix replaced that reading: the model starts from the
       preset Y = 0.
     - As E1.
     - covered
   * - D2
     - The settling step kicks the output the wrong way through Ci1 before it slews back, so a
       slew rate read from where the output first leaves reads 578 V/us and the model sees no
       slewing.
     - minor
     - The slope is read where the output last passes 10% and 50% of the step, and the model
       takes the slew rate that gives the measured 0.1% settling time with the measured tail.
     - Known-answer test of a kicked step; ``model`` prints ``int1_slew_v_per_us``.
     - covered
   * - D3
     - With Cs1 of eight units the step at ss_cold is too slow for the settling bench's 1.2 us
       phase, the reading is refused, and the fault's row has no value at that corner, so the
       fault is not caught.
     - serious for the fault
     - The loop bench runs a refused step again with a 6 us phase.
     - The Cs1 fault in CI; with the patch at ss_cold the model gave 54.0 dB.
     - covered
   * - E1
     - The comparator blocks the release cycle's decision only if phase 1 rises before RST falls:
       18.8 ns from CLK at ss_cold against RST at 20 ns, a 1.2 ns margin, and a 400-cycle run at
       tt left reset with Y = 1. Retimed on CLK fall, a reset row or a decision count timed from
       the pin reads a cycle that is still in reset.
     - serious
     - ``rstsync``, a flip-flop of transistors, samples the pin at each CLK fall and drives every
       internal reset. The pin has 5 ns of setup and hold against that fall. The integrators
       hold their reset in phase 2 only, so a release late in phase 1 moves no switch. Every
       measurement counts from the internal reset, which must follow a CLK fall within 5 ns.
       The decimator samples RST at the same fall. The model starts from Y = 0.
     - Project rows ``reset_cm`` and ``reset_y`` at every corner at 0.5 ns steps, with the pin at
       the earliest, nominal and latest times of its window; ``rstsync_setup`` and
       ``rstsync_hold`` on the flip-flop; known-answer tests of the release reading with the pin
       1 ns before and after a CLK fall (``tests/test_measure.py``); the decimator's benches at
       the three pin times.
     - covered
   * - E3
     - Settling at ss, 1.62 V, 125 C, extracted, read 193.3 ns in the modulator and 196.5 ns on
       int1 alone against 200 ns. The step is slew-limited: the output first kicks about 90% of
       the step the wrong way through Ci1, then the rising side slews back on the 20 uA of its
       PMOS top into about 5.5 pF.
     - serious for margin
     - The OTA's tops carry 30 uA (six 10/0.5 units each), the tail is a 90 uA mirror of IB
       (eighteen units) and the CMFB sets the sinks to a top plus half the tail (row E15). The
       PMOS cascodes grew to twelve fingers to keep their headroom. With the CMFB on the sinks a
       slewing side's folding node coupled into the control node through the sinks' drains and
       the summing node's common mode dipped 52 mV in the first transfer after reset, so the
       sensing capacitors grew from 0.1 to 0.2 pF (design failures). The OTA draws 0.274 mW at tt
       on the schematic, against 0.269 mW before.
     - Project row ``settling_margin``, at most 180 ns at ss, 1.62 V, 125 C, extracted, in
       ``signoff/papmod.toml`` and ``signoff/int1.toml``; ``ota_power_met`` at tt and ss_cold.
       167.0 ns in the modulator after the change (``signoff sim signoff/papmod.toml settling``).
     - covered
   * - E4
     - The step gain read 0.2571 on the schematic and 0.2542 extracted at ff, 125 C, against
       0.255. The bench took the step from the rise of phase 2. Between the previous phase-2
       end and that rise the output is held through C3, runs open in the non-overlap gap and
       starts its kick, so the reading carried the OTA's offset and part of the kick. Read from
       one phase-2 end to the next, the schematic gives 0.2500 at every corner and the
       extraction gave 0.2509 to 0.2515. That excess came from Cs1's bottom-plate trunks running
       beside their own side's output, 27 fF a side: with those four couplings taken out of the
       extracted netlist the gain at ff, 125 C read 0.24996, with every wiring capacitance taken
       out 0.25000.
     - minor
     - The settling measurement reads the gain from phase-2 end to phase-2 end and prints the
       output's move over phase 1 (``phase1_move_mv``, an offset at int2's input) beside it. The
       capacitor array keeps a ground trunk between a B trunk and its own OUT trunk, which cuts
       the coupling to 4.7 fF and widens int1 by 5.2 um. The extraction now reads 0.2499 to
       0.2500 at every corner, and the phase-1 move 0.8 to 1.0 mV against 2.4 to 3.2 mV.
     - Project row ``step_gain_margin``, 0.247 to 0.253 at -40 and 125 C at every corner,
       extracted; known-answer tests of a record whose output moves in phase 1 and in the gap
       (``tests/test_measure.py``).
     - covered
   * - E7
     - The OTA with its estimated loads is written six times, int1's phase-2 load twice with
       different unit subcircuits, and the clock period four ways, so a change of the OTA must be
       copied by hand.
     - minor
     - ``ota_wired`` and ``dac_wired`` in ``blocks/wires.spice``, int1 seen from its OTA in
       ``benches/int1_loads.spice``, the MIM units in ``benches/capacitors.spice`` and the period
       in ``benches/clock.spice``, each included where it is used.
     - The stability, ota, clkgen, comp, switches, reset and model benches at tt before and
       after: every figure the same, the largest change 1.4e-7 of one intermediate margin.
     - covered
   * - E11
     - In a fresh clone with HOME empty ``make convert``, the README's first command, stopped at
       once, because it depended on the set-up and not on the extraction its bench simulates.
     - minor
     - ``make convert`` depends on ``make extract``, like every other target that simulates
       int1.
     - The README's commands run in a fresh clone with HOME empty (README, Tools and set-up).
     - covered
   * - E15
     - Settling at ss, 1.62 V, 125 C, extracted, met 200 ns nominally but not over mismatch: ten
       samples (seed 777) read 181.0 to 203.0 ns, mean 194.0 ns, sigma 7.8 ns, mean plus three
       sigma 217 ns. Rerun with the kit's mismatch kept on one device group at a time, each device
       keeping its draw, the sigma was 5.7 ns for the PMOS mirror (XMB0, the tops and the cascode
       bias), 3.5 ns for the sink reference (XMPR1, its NMOS diode and the replica branches),
       1.6 ns for the bias block, 1.0 ns for the sinks, and 0.02 ns for the input pair, the tail
       device and the capacitors. The CMFB set the tail as twice the sinks less the tops, so any
       error of the sinks' reference reached the tail 1.4 times over, and the tail device's own
       mismatch did not matter.
     - serious
     - The tail is a mirror of IB and the CMFB sets the sinks (row E3), so the sinks and their
       reference move only the common mode. On the same ten draws after the change (layout
       before the mend of row E4) the settling read 161.6 to 178.0 ns, sigma 5.2 ns, mean plus
       three sigma 182.4 ns, and the groups read 5.1 ns for the PMOS mirror, 1.3 ns for the bias
       block, 0.5 ns for the tail, 0.08 ns for the reference and 0.01 ns for the sinks. What
       remains is the reference diode XMB0, two 10/0.5 fingers, which every PMOS current mirrors:
       alone it gave 175.2 and 173.9 ns on the two slowest samples (178.0 and 174.0 ns whole).
       Halving its error needs twice its area at the same current density, so twice the
       fingers in every mirror of the row, and was not taken.
     - Project row ``settling_mismatch``: ten samples at ss, 1.62 V, 125 C, extracted, mean plus
       three sigma at most 200 ns, 178.2 ns in the last ``.ci/run``. On the final layout the
       seed-777 draws read 162.2 to 172.6 ns, sigma 3.5 ns, mean plus three sigma 178.0 ns. The
       group runs: ``python3 -m papmod.groups settling RUNS
       --group NAME --out DIR`` on the sample folders of ``signoff sim signoff/papmod.toml
       settling --corner ss_cold --at temp=125 --samples 10 --seed 777``.
     - covered
   * - F1
     - Offset given without its held decision; stretch SNDR called met on a noise estimate
       without phase-2 switches; Crossings, of the earlier OTA, read as current.
     - minor
     - Each condition stated; stretch rows written missed.
     - Offset and noise decks read.
     - mended
