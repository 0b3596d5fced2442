Design review
=============

The plan of firmdac was reviewed before design work started. The reviewers had only the specification and the plan, worked concrete cases through it at the worst corner, and reported faults that they could show. The plan was then fixed. A second reading of the plan later added three cases (C1 to C3). Each finding is listed below with its failing case, its severity, the fix and the test or run that covers it.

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
     - ``startup`` with en pulses of 0.2, 1 and 50 ns and en dropped mid-count, and its row ``runt_ready``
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
