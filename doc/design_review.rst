Design review
=============

The plan of firmdac was reviewed before design work started. The reviewers had only the specification and the plan, worked concrete cases through it at the worst corner, and reported faults that they could show. The plan was then fixed. A second reading of the plan later added three cases (C1 to C3), a review of the first landed stage found eight more (D1 to D8), and the changes made to the plan for them were reviewed in turn (E1 onwards). A reading of the user documents against the design found one more (U1). Each finding is listed below with its failing case, its severity, the fix and the test or run that covers it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot with en low, a bias that shunted ibias to vss drew the bench's 20 uA from vdd, so power-down read about 23 uA against 10 uA. The sequencer's flops, still clocked in reset, add about 2 uA.
     - blocker
     - The bias block opens the ibias path in power-down. The bench feeds ibias from a PMOS source on vdd, and both power rows meter the vdd pin and that source.
     - ``powerdown`` at ff_hot with the clock running
   * - R2
     - The input pair loads each summing node with about 0.28 pF, so the amplify-phase feedback factor is 0.40 rather than 0.46, and the gain and settling budget no longer closed.
     - serious
     - Budget at a feedback factor of 0.40, with 76 dB at every corner and a loop bandwidth of 37 MHz or more.
     - ``loop`` prints beta and both margins; ``residue`` at every corner
   * - R3
     - At ss_hot and ff_hot the second-stage Vsg falls to about 0.45 V, which pushes the PMOS load cascode out of saturation and costs 15 to 20 dB of gain.
     - serious
     - Hold Vsg2 within 0.43 to 0.72 V at every corner, run the loads at gm/Id of 10 or more and the cascodes at 15 or more, and buy offset with area.
     - ``ota_gain`` prints Vds - Vdsat of every OTA device
   * - R4
     - At ss_cold and 1.14 V both halves of a CMOS switch at 0.6 V are near threshold, so a feedback switch of 4 kohm adds 18 degrees of lag and a sampling switch of 6 kohm leaves 0.73 mV.
     - serious
     - Feedback, vcm DAC and output reset switches at most 1 kohm, sampling switches at most 3 kohm, over 0.35 to 0.85 V at ss_cold.
     - ``make ron-sweep`` at ss_cold outside CI; ``loop`` runs with the switches in place
   * - R5
     - With no early phase on p2, the next stage lost bottom-plate sampling and the open-loop OTA drifted through any skew of p2's copies.
     - serious
     - A bench phase p2e falls 1 ns before p2. The next-stage load samples on p2e and p2, and the residue is taken at p2e's falling edge.
     - ``residue`` reads the output at p2e with the next-stage load in place
   * - R6
     - The runs planned for CI took about 160 CPU-minutes, and ngspice's default reltol of 1e-3 is itself 0.6 mV on a 0.6 V node.
     - serious
     - Offset samples as operating points, the model-moving fault judged at typical only, and every sub-mV figure shown stable to 20 uV at reltol divided by ten.
     - ``make reltol-check``; each bench's CPU time in the README
   * - R7
     - At ff_hot kT/C noise grows and the capacitors shrink, so the noise estimate rises to about 310 uV against the 300 uV stretch row.
     - minor
     - Estimate noise at every corner with the OTA term from .noise at the real feedback factor. A larger Cc would close it.
     - ``noise`` at every corner (stretch)
   * - R8
     - A runt low pulse on en cleared the sequencer only in part while the bias clamps acted, leaving ready high over a disturbed bias.
     - minor
     - en passes a reset synchroniser whose output powers the bias and the clocking and restarts the whole count.
     - ``startup`` with en pulses of 0.2, 1 and 50 ns and en dropped mid-count, and its row ``runt_ready``; the ``sequencer`` bench, which checks every output's count after each runt
   * - R9
     - The kit draws each device's threshold separately, so the pair alone gives 1.0 mV of offset sigma and the loads add more.
     - minor
     - Offset budget of 1.3 mV, with the pair area kept and the loads sized by area.
     - ``offset``, 30 seeds at tt

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A full-scale step from -0.5 V to +0.5 V at ss_cold, with every sampling switch at its permitted 3 kohm, gives the sampling path a time constant of about 5.4 ns. The 45 ns of sampling then leave about 0.5 mV at the residue. A bench with a held or rising input hides it, because the amplify phase returns the summing-node charge and the common offset absorbs errors of one sign.
     - serious
     - The ``residue`` bench changes its input every conversion and judges the first conversion after full-scale steps in both directions. The whole sampling path is held to a time constant of 4.2 ns at ss_cold with wcs capacitors.
     - ``residue`` at every corner; ``make ron-sweep`` prints the sampling time constant
   * - C2
     - With the plan's counts ready rises at about 500 ns, while the first valid residue comes at about 800 ns at ss_cold, so the first residues a user takes after ready are wrong. A wake time measured to the first good residue does not notice.
     - serious
     - The sequencer's counts are set from transistor start-up runs, so the first residue after ready comes one conversion after the first settled one at every corner. A row of the project's own fails when any residue taken after ready lies more than 1 mV from the settled one, and the wake time is taken to the first residue after ready.
     - ``startup`` row ``ready_valid`` at every corner
   * - C3
     - A slip in the threshold capacitor ratio doubles both comparator thresholds to +-250 mV. The residue inputs still resolve correctly and the model copies the measured thresholds, so every row passes while the stage's redundancy is gone.
     - serious
     - Both thresholds are measured at every corner and under fixed-seed mismatch, and rows of the project's own hold them within 25 mV of +-Vref/4.
     - ``thresholds`` rows ``threshold_high``, ``threshold_low`` and ``threshold_mismatch``

Findings on the landed stage
----------------------------

The stage as first landed, on the schematic at the four corners of that time, was run and read again. Each finding below names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Two identical conversions in a row near full scale at tt gave residues 0.61 mV apart in a residue run with other input levels, while the output was flat over the last 10 ns of each amplify phase and the summing nodes agreed within 0.1 uV. The difference lay in the charge sampled. At the internal p1e falling edge the input pins moved by 1.2 mV and the bottom plates by 2.5 to 2.9 mV differential, against 4 uV 5 ns earlier. The ``residue`` bench of that time showed 0.13 mV between its last two -312.5 mV conversions.
     - serious
     - The OTA's first-stage outputs are shorted together by a CMOS switch on p1, so the amplifier enters every sample in the same state, and the input switches are twice as wide. Two of the suspects were cleared by trial on the schematic at tt: moving the comparators' strobe to p1 left the back-to-back difference at 1.10 mV, and opening the top plates with a short NMOS alone gave 1.14 mV, so neither was kept. The cause was the previous residue, pushed by the output reset through the Miller capacitors into the unreset first-stage outputs, which held the input pair's drains about 13 mV apart at the sample. In the sign-off run with the extracted core, back-to-back conversions differ by at most 10.7 uV (ss_cold) and the residue error is at most 0.235 mV (ff_hot_low).
     - ``residue`` converts every level twice in a row and four drawn levels twice each, with row ``residue_pair`` (at most 0.05 mV, the residue budget's share for charge left after bottom-plate sampling) at every corner; ``residue_mismatch`` over five seeds at tt
   * - D2
     - The closing transient of ``ota_gain`` settled the output common mode at 0.568 V at ff_hot and 0.623 V at ss_cold, and ``startup`` showed 616.7 mV at ss_hot, because vbcm matched the gate voltage that the CMFB's Mc needs only at typical. It cost up to 32 mV of swing, ``ota_gain`` held the output at vcm with its servo and did not see it, and at ss_hot the charge that cm_rst leaves on release decayed at 0.6 a cycle, so ``cm_startup`` read 1075 ns.
     - serious
     - vbcm comes from a quarter-scale replica of one OTA half and of the CMFB branch, closed on itself, so it follows the gate voltage that Mc needs at each corner. The refresh capacitor is four times the sense capacitor and the share and apply switches are equally wide. ``ota_gain`` reads its gain at the common mode that the CMFB sets.
     - ``ota_gain`` row ``ota_output_cm`` (at most 10 mV from vcm) at every corner; ``startup`` row ``cm_startup``
   * - D3
     - ``ota_gain`` printed Vds - Vdsat of 13.5 mV on the input pair at ff_hot, 23 mV on the tail at ss_cold and 29 mV on the pair at ss_hot. At ss_hot the full-scale residue ended 0.69 mV short 2 ns before p2e and still crept by 90 uV over the last 8 ns.
     - serious
     - The cascode gate comes from a tracking bias, a diode-connected cascode over replicas of the input device at vcmi and of the tail, so the stack keeps its margin as thresholds move.
     - ``ota_gain`` row ``ota_vds_margin`` (at least 50 mV over +-0.5 V) at every corner
   * - D4
     - At p2e's falling edge the output jumped by up to 0.19 mV (tt, 1805 ns, -125.057 mV 2 ns before the edge and -125.242 mV at its crossing) as the next stage's top-plate switch opened, and the residue was read at the crossing.
     - serious
     - The residue is read where p2e has fallen to 99% of vdd, before the next stage's top-plate switch starts to release its channel. At tt the output had moved by at most 6.8 uV at that point, against 102 uV at 90% and 294 uV at 50%.
     - tests of ``extract.residue`` on generated waveforms with a kick of 0.2 mV either way at the edge; ``residue`` at every corner
   * - D5
     - Power-down current at ff_hot was 9.05 uA against 10 uA, 3.9 uA of it in the OTA core.
     - minor
     - The sequencer's clock passes the kit's latch-based clock gate, enabled by en, and p1e is held high while bias_en is low, so the top-plate switches tie the OTA inputs to vcmi instead of leaving them floating. ``powerdown`` read 4.13 uA at ff_hot on the schematic, 2.15 uA of it in the core, and 4.34 uA in the sign-off run with the extracted core and the first-stage reset switch.
     - ``powerdown`` at ff_hot, which prints the idle current of each block
   * - D6
     - The noise estimate was 390 to 464 uV against the 300 uV stretch row.
     - minor
     - Cc grew from 1.3 to 1.54 pF before the core was drawn, as far as gain, margins and loop bandwidth allowed. The row is still missed and stays listed with its best figure.
     - ``noise`` at every corner (stretch)
   * - D7
     - The list of open items omitted the missed stretch row ``noise`` and the unbuilt ``converter_sndr``.
     - minor
     - Both are listed in ``signoff/pending``.
     - ``signoff run`` prints the list
   * - D8
     - The leaf schematics were typed out by a 550-line Tcl writer as grids of devices with a label on every pin, and ``ota_core`` repeated the devices of ``ota``, ``cmfb`` and ``bias``.
     - style
     - Every schematic in ``cells/`` is the source and is edited in xschem, with devices placed by topology, differential halves mirrored and the reason for each size beside it. The writer is retired. ``flip_network``, ``comparator`` and ``clocking`` were placed once by a throwaway drawing script that is not kept, saved by xschem, and compared instance by instance with the writer's netlists, which they equal. ``ota_core`` is a hierarchy of the three cells, netlisted flat for the sign-off and LVS.
     - ``make all`` netlists every schematic; LVS of the drawn core

Review of the changes made for D1 to D8
---------------------------------------

The changes that the findings above brought to the plan were reviewed in the same way as the plan: a review given only the specification, the plan and a list of the changes worked concrete cases through them, with device figures from single-device runs of the kit's models. The list of changes had no device netlist, so the review took the plan's design points (gm1 near 0.95 mS, input devices of 30 um2) where the list gave no size. Two of the reviewed changes were later dropped after trial (the top plates opened by a short NMOS alone and the comparators strobed on p1, see D1), and the read instant moved from 90% to 99% of p2e.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the plan's input device, gm1 falls to about 0.77 mS at 100 C, so Cc of 1.54 pF gives a loop bandwidth of 31.9 MHz, a time constant of 5.0 ns and about 0.45 mV of settling error.
     - blocker
     - None needed in the design. The input devices are 72 um by 0.5 um at 64 uA, chosen for 1.1 mS, and ``loop`` read a loop bandwidth of 42.99 MHz at ss_hot on the extracted core, the least of the five corners.
     - ``loop`` row ``loop_bandwidth`` (at least 37 MHz) at every corner; ``make crossings`` with ss devices and bcs passives and ff devices with wcs passives
   * - E2
     - A minimum-length NMOS alone at the top plates conducts 20 to 82 kohm um at ss_cold's vcmi of 0.52 to 0.58 V, so the sampling network would not settle and the memory of D1 would come back there.
     - serious
     - The top-plate switch stays CMOS. The NMOS-alone switch was tried and measured 4.9 kohm at ss_cold's vcmi, and it pulled vcmi down by about 90 mV at p1's rising edge.
     - ``make ron-sweep`` at ss_cold; ``residue`` row ``residue_pair`` at ss_cold
   * - E3
     - A 50 mV margin on every OTA device needs the second-stage Vsg within a 45 mV window between slow, 100 C, 1.14 V and fast, 100 C, which the plan's sizes do not hold.
     - serious
     - None needed in the design. ``ota_gain`` read a least margin of 53.21 mV at ss_hot and 55.36 mV at ff_hot_low on the extracted core, and 53.25 mV in the crossings on the schematic.
     - ``ota_gain`` row ``ota_vds_margin`` at every corner; ``make crossings``
   * - E4
     - As the change was worded, the cascode-gate stack held two current-setting devices in series, and a 10% mirror error moved vbnc by hundreds of millivolts.
     - serious
     - None needed in the design. The drawn stack takes its branch current from the PMOS mirror, and the tail replica sets the sum of that branch and a second branch through the input replica, which takes the difference, so no device is pinned. Under five fixed-seed mismatch samples of the extracted core (``signoff sim signoff/firmdac.toml ota_gain --corner tt,ss_hot --samples 5``, 2026-12-25) the gain stayed at 75.21 dB or more, but the least Vds - Vdsat fell to 48.5 mV at ss_hot, on the first-stage PMOS loads M7a and M7b, and the output common mode moved up to 12.0 mV from vcm, so two of the project's own rows would be missed by 1.5 mV and 2.0 mV under mismatch. Both rows are judged without mismatch, and the open item is listed in ``signoff/pending``.
     - ``ota_gain`` row ``ota_vds_margin`` at every corner; ``make crossings``
   * - E5
     - The vbcm replica is a feedback loop of its own, at a feedback factor of one and a lighter load than the common-mode loop, and no run shows its stability.
     - serious
     - None needed in the design. The loop has no node that a probe can break, so ``replica`` reads its return ratio from the impedance at vbcm with the loop running and with ndr held at AC ground (Blackman's relation), in the amplify and the sampling phase. On the extracted core (``signoff sim signoff/firmdac.toml replica``, all five corners) the amplify phase is the worse one, at 64.5 degrees and 29.3 MHz at ff_hot, 68.2 degrees at tt and 76.0 degrees at ss_cold. A Tian break placed at the gate of Mcr in a copy of the tt, ss_cold and ff_hot decks, run once and not kept, read 0.2 to 1.1 degrees more in the amplify phase, so the impedance reading errs on the safe side. Its start-up is part of ``startup``.
     - ``replica`` row ``pm_replica`` (at least 60 degrees) at every corner
   * - E6
     - At ss_cold the next stage's top-plate switch has nearly opened when p2e has fallen to 90%, so a read there lands inside the kick of D4, while at ff_hot the switch still conducts 62%.
     - minor
     - The read moved to 99% of p2e. A run at tt against the next-stage load showed the charge that the next stage holds equal to the output before the edge, less up to 45 uV of the next stage's own injection.
     - tests of ``extract.residue`` with kicks both ways; ``residue`` at every corner
   * - E7
     - The plan's power and power-down tables leave out the quarter-scale replica and the new stacks, about 97 uA and 0.12 mW.
     - minor
     - The measured figures stand in for the budget: power 1.31 mW at tt and the power-down current of each block at ff_hot, both with the replica.
     - ``residue`` row ``power``; ``powerdown`` at ff_hot
   * - E8
     - The list of changes named a device netlist that it did not hold, which limited the review.
     - minor
     - None. The findings that rested on the plan's design points (E1, E3 and E4) were checked against the drawn design's runs above.
     - none

Findings on the user documents
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The datasheet gave the count before the thermometer rewrite, implied that the model's D pins change when the macro's do, and let en be high at power-up, where ready rose before the count.
     - moderate
     - Documents corrected.
     - none; documents only
