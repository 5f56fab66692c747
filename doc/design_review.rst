Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below gives the failing case, its severity, the fix taken into the design, and the
test or run that covers it. Rows R1 to R10 are the first review. Row S1 is a case from a second
review of the plan, checked against the circuits as built. Rows B1 to B3 are faults of the same
kind found while the first circuits were simulated, kept here because they changed the plan.

The state column reads *covered* when the named bench runs in CI at every corner and holds its
row, *pending* when the figure is measured but listed in ``signoff/pending`` with its reason, and
*later* when the part that the test needs is not built yet. Every bench named here runs on the
schematic with estimated wire loads, since no block is drawn yet.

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
     - decimator bench vectors of all ones and all zeros at both OSRs across an OSR_SEL change.
     - later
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
     - ``density`` and ``transfer`` count from the first decision after release, ``transfer``
       includes 0.05 V.
     - covered
   * - R7
     - A signed figure read by a lone-max row passes by being negative.
     - minor
     - Rows read magnitudes. Signed values are printed under names that no row reads.
     - Known-answer tests of each measurement with a positive and a negative error
       (``tests/test_measure.py``).
     - covered
   * - R8
     - The planted fault "Cs1 halved" moves SNDR by 1 dB and fails no row.
     - serious
     - The model fault is Cs1 of eight units (a1 = 1/2) in the schematic and the layout script.
     - A fault entry failing the OSR-256 SNDR row, with a model run recorded first.
     - later
   * - R9
     - GBW falls to about 9 MHz at ss, 125 C, and 0.1% settling takes over 200 ns.
     - serious
     - GBW at least 15 MHz into int1's phase-2 load at ss, 1.62 V, 125 C. The OTA has a 100 uA
       tail.
     - The locked ``settling`` row at -40 and 125 C on every corner, 175.7 ns at ss, 1.62 V,
       125 C on the schematic. The OTA's GBW there is 15.9 MHz (``signoff sim signoff/papmod.toml ota
       --corner ss_cold --at temp=125``).
     - covered on the schematic, extracted waits for the layout
   * - R10
     - CI time: 23 runs of 400 cycles and 90 offset runs at about 1 s a cycle.
     - serious for the aim
     - A maximum transient step of 5 ns with breakpoints at the clock edges. The 400-cycle
       benches run with ``trtol=20``.
     - One 400-cycle ``density`` run at tt and at ss_cold, recorded in the README's bench table:
       1.19 s of one core a cycle at ss_cold and 1.18 s at tt in ``make check``, which took 23
       minutes on 8 cores.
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
