Design notes
============

Each design failure met while building firmdac is kept here with its cause and its fix, grouped by block.

Kit and simulator
-----------------

Junction areas of the MOS devices.
   The kit's xschem MOS symbols netlist only w, l, ng and m. The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute as, ad, ps and pd from w, ng and the diffusion lengths z1 and z2 whenever as is zero, so every MOS in the schematics carries its junction capacitance. An operating point at tt of a 10 um by 0.5 um NMOS with two fingers showed as = 3.4e-12 and ad = 1.9e-12 m2, the same with as left at zero and with as forced below the model's 1e-50 floor.

No operating point for the whole stage.
   An operating point of the whole stage did not converge in ngspice, with gmin stepping or with source stepping. The switched-capacitor common-mode sense has no DC path in any case, so its operating point means little. The stage benches now start from power-up with both supplies ramped over 2 ns and ``uic``, and judge only what follows ready.

Kit symbols not found by xschem.
   With ``PDK`` set to another kit in the environment, xschem looked for the sg13g2 symbols in the wrong tree and netlisted nothing. The Makefile and CI export ``PDK=ihp-sg13g2``.

Children of a cell dropped by the sign-off netlist.
   The sign-off takes only the named subcircuit from a cell's netlist, so an ``ota_core`` netlist that called ``ota``, ``cmfb`` and ``bias`` lost its contents. The Makefile netlists ``ota_core`` flat from its three instances with xschem's flat netlister, which writes no ``.subckt`` line and writes upper case, and wraps the result as one subcircuit. Each device has exactly one source, in its own cell.

Estimated wire loads refused by LVS.
   LVS refuses ideal elements, so the drawn cells ``ota``, ``cmfb`` and ``bias`` carry no estimated wire load. Their wiring comes from the extracted layout in every row that runs on the core.

Noise totals of the kit's MOS devices.
   ngspice's integrated noise total of each PSP device, which the kit loads through OSDI, read about 4775 V, while the device's separate noise terms were right. ``extract.noise`` adds each device's terms and checks their sum against the analysis's own output total.

Gmin stepping at every DC level.
   About 40% of the ``ota_gain`` bench's time at tt goes into DC operating points, because the plain Newton solve from the previous level fails at every level before gmin stepping finds the point. Starting every point with gmin stepping (``noopiter``) halved that part, but at ff_hot_low it found a false point with M1a 290 mV out of saturation and a gain of -111 dB. The option was not kept.

Amplifier and common-mode loop
------------------------------

Input pair and tail out of saturation.
   With a fixed cascode gate the telescopic stack kept only 13.5 mV of Vds - Vdsat on the input pair at ff_hot and 23 mV on the tail at ss_cold, because the thresholds that set the node voltages move with corner and temperature while the gate did not. The cascode gate now comes from a tracking stack, a diode-connected cascode over replicas of the input device at vcmi and of the tail, each with a short triode device whose drop follows the Vdsat it stands for. ``ota_gain`` read a least margin of 53.25 mV at ss_hot on the schematic.

Output common mode away from vcm.
   vbcm was a fixed level that matched the gate voltage of the CMFB's Mc only at typical, so the outputs sat 32 mV off vcm at the corners, and the bench-side servo of ``ota_gain`` hid it. vbcm now comes from a quarter-scale replica of one amplifier half and of the CMFB branch, closed on itself. ``ota_gain`` reads the common mode 1 ns before p2e falls in its closing transient and found 1.45 to 5.83 mV from vcm on the schematic over the five corners.

Slow common-mode recovery after reset.
   At ss_hot the charge that cm_rst left when it released decayed by only about 0.6 a cycle, because the refresh capacitor was small against the sense capacitor, so ``cm_startup`` read 1075 ns. The refresh capacitor is now four times the sense capacitor, so each cycle removes four fifths of the error, and ``cm_startup`` read 875 ns at every corner on the schematic.

Charge of the share switches.
   The share switches between the refresh and sense capacitors dumped their channel charge onto the sense node at p1's fall. Their NMOS and PMOS halves are now equally wide, so the two charges cancel.

Summing nodes below vcmi.
   In the amplify phase the summing nodes settled a few millivolts below vcmi, which took margin from the tail. Mr2 in the vcmi stack was narrowed to set vcmi about 6 mV high.

Output noise above the stretch goal.
   The noise estimate of the bench of that time, which integrated the output pins and counted the next stage's own kT/C, stood above 300 uV rms at every corner. Raising Cc from 1.3 to 1.54 pF was the first attempt and is in the design. Two more were tried on the schematic at tt and ss_hot on 2026-12-25, in a copy that was not kept. Cc of 2.22 pF took the estimate from 358.6 to 338.6 uV at tt and from 399.4 to 378.0 uV at ss_hot, but the loop bandwidth fell to 31.1 MHz at ss_hot, below the 37 MHz that settling needs. Twice the bias current on top of that gave 337.7 and 373.4 uV, while the gain at ss_hot fell to 68.1 dB and one device left saturation by 34 mV. The amplify-phase part (about 295 uV at tt) follows neither Cc nor the input pair's current, so its main source lay elsewhere. The present ``noise`` bench reads the charge that the next stage holds and leaves the next stage's own kT/C out. In the sign-off run of commit ad160c6 it gave 287.5, 231.0 and 287.7 uV at tt, ss_cold and ss_hot and 364.5 and 357.7 uV at ff_hot and ff_hot_low, and its device shares put the first-stage PMOS loads M7a and M7b first, at 42 to 45%, ahead of the input pair at 23 to 25%.

Sampling and residue
--------------------

Residue memory through the first stage.
   Two conversions of one level in a row gave residues about 1.1 mV apart at every corner on the schematic (``residue`` row ``residue_pair``). During p1 the output reset shorts the outputs, so the Miller capacitors push the previous residue into the first-stage outputs, which nothing reset. They sat near 0.37 V either side, held the input pair's drains about 13 mV apart through the cascodes' finite output resistance when the top plates opened, and the pair's gate-drain capacitance carried that into the sampled charge. A CMOS switch on p1 now shorts the two first-stage outputs, and it opens on p1's fall, after the sample.

Top plates opened by an NMOS alone.
   A minimum-length NMOS alone at the top plates was tried against D1. At p1's rising edge the top plates are kicked to about 0.31 and 0.92 V, the NMOS conducts harder on the low side and pulled vcmi down by about 90 mV, and the slow recovery became a memory of its own through the input switches' unequal resistance. It also measured 4.9 kohm at ss_cold's vcmi. The CMOS switch was kept.

Comparator strobe moved to p1.
   Strobing the comparators on p1's fall instead of p1e's was tried against D1 and left the back-to-back difference unchanged, while it moved the thresholds to +131.5 and -131.0 mV and the worst threshold error under mismatch to 17.7 mV. The strobe stays on p1e.

Residue read during the next stage's kick.
   The next stage's top-plate switch starts to release its channel as soon as p2e leaves vdd, so a read at the 50% crossing took up to 0.29 mV of its kick at tt, and a read at 90% still up to 0.10 mV. ``extract.residue`` now reads where p2e has fallen to 99% of vdd, where the output has moved by at most 6.8 uV. The charge that the next stage holds matches the output there, less up to 45 uV of its own injection.

OTA inputs floating in power-down.
   With p1e low in power-down the summing nodes floated and the OTA core leaked 4.41 uA at ff_hot. The clocking block now holds p1e high while bias_en is low, which ties the summing nodes to vcmi, clamped low in power-down, and the core read 2.15 uA.

Drawn OTA core
--------------

Output common mode lifted by the clock lines.
   The extracted core read its output common mode 12.5 mV above vcm at tt, because routing channels were filled in order of first use and the p2 gate track ran beside the cmsense gate track, with the cmsense spine next to the p2b spine. The CMFB row now holds the sense devices and reset switches on the left and the clocked switches on the right, with p1, p1b, p2 and p2b on spines of their own at the block's right edge. ``ota_gain`` on the extracted core then read 0.06 mV at tt and 1.43 mV at ff_hot.

A small figure taken for volts.
   The sign-off read an output common-mode error of 0.06 mV as a figure printed in volts and called it not measured. The ``ota_gain`` bench lists ``cm_error_mv`` as printed, as the ``residue`` bench does for ``pair_mv``.

Magic carries on after a script error.
   Magic reports an error in the drawing script and goes on to write the GDS. The Makefile reads Magic's log and fails on any error.

Inputs shorted to the tail in LVS.
   Widening the gap on the axis for the first-stage reset switch moved the input pair's exits, which lay midway between the two cascode drops, onto the tail drops on Metal4, and LVS found inp and inn shorted to the tail. Each input now leaves midway between its tail drop and its inner cascode drop.

Small Metal2 islands on the reset switch.
   The reset switch's gate stubs up to a p1 track 0.6 um above the cascode row left Metal2 islands under the kit's minimum area (M2.d). The p1 track moved to 0.8 um above the row.

Redrawn cells and the operating point.
   After ``flip_network``, ``comparator`` and ``clocking`` were redrawn, their netlists held the same devices in a new order, and the DC solve of ``ota_gain`` at -0.25 V at ss_cold no longer converged in 300 Newton steps. The bench now allows 1000. Its figures at the five corners did not move.

Equal netlists proved by netgen alone.
   netgen with the kit's set-up treats the kit's devices as black boxes, so it matched a redrawn cell whose device sizes differed, swapped source and drain freely and ignored ng. The redrawn cells were also compared instance by instance, pins in order with every parameter, which caught a PMOS drawn with drain and source swapped (its junction areas differ when ng is even) and an unwired tail drain.

Bias and start-up
-----------------

Bias start-up timed on clock feedthrough.
   The ibias current carries about 1% of clock feedthrough at each phase edge, so a sample-by-sample band read the bias as settling 1280 ns after en at tt. The current is now judged on its average over one clock period, which settles 280 ns after en at every corner.

Bias start-up timed on the bench's current source.
   The bias time was read on the ibias pin, which carries the bench's 20 uA as soon as the power-down switch closes, so its 281 ns at every corner was the sequencer's own timing. The start-up bench now meters the core's supply apart from the other blocks and times the bias on the period average of that current (within 1%) and on vbcm and vcmi (within 1 mV). On that figure the bias settles 229 to 244 ns after cm_rst is released, because the second stage's current follows the output common mode, which the CMFB leaves open while cm_rst holds its sense in reset.

Common mode late after a wake at +0.5 V.
   With the comparators held off the decode reads D = -1, so a +0.5 V input drives the output past full scale until cmp_en rises, and the common mode only starts to recover then. With the bias count alone shortened, ``cm_startup`` read 995 ns at four corners at the worst en phase. cmp_en now rises one cycle after cm_rst is released instead of two, and ready two cycles after cmp_en, so ready comes at the seventh gated edge instead of the eighth and the common mode settles by 895 ns.

ready at power-up.
   ready rose to 0.16 V for about a nanosecond while the supply ramped through 0.8 V, before the flops hold a state. The runt figure of the start-up bench starts at 10 ns. Through the runt en pulses ready stays below 3 mV.

Comparator thresholds
---------------------

Threshold bench too slow for every corner.
   Eleven bisection steps of two conversions each took 180 s a run, and the mismatch row needs ten seeds. The bisection now reads the first conversion after the DC state over a 300 mV window in nine steps (0.6 mV resolution), which takes 87 s, while the decision-time runs keep a known previous decision.

Wake-up sequencer
-----------------

Flops clocked in power-down.
   With en low every flop of the sequencer is held in reset, but the clock still ran through each flop's clock buffers and drew 1.79 uA at ff_hot. The clock now passes the kit's latch-based clock gate, enabled by en, and ``powerdown`` read 0.54 uA for the sequencer at ff_hot on the transistors. The wake-up times at tt did not move.

Undriven outputs after synthesis.
   Yosys's ``check -assert`` reported undriven outputs because the standard cells' pin directions were unknown. The synthesis script now reads the Liberty file with ``read_liberty -lib`` before the RTL.

An inverter after the cm_rst flop.
   Yosys mapped cm_rst, which resets high, onto a flop without an inverted output and added an inverter. The script excludes the ``sg13g2_dfrbpq`` cells, so cm_rst comes straight from the QN output of ``sg13g2_dfrbp_1``.

Unknown outputs in the RTL simulation.
   With en low from time zero there is no falling edge, so the RTL's asynchronous reset never fired, while the gate-level cells cleared on the level. Reset tests must start with en high and drop it.

Power grid of the flow did not fit.
   The stock power grid of the flow stopped with PDN-0185 on a core 50 um wide, because its straps did not fit. The flow now places the core at 15% utilisation, about 62 um wide, and the grid fits.

Power grid too large for the thermometer count.
   The thermometer count has 11 cells against 32, so at 15% utilisation the core shrank below the width that the stock grid's straps need, and PDN-0185 came back. The flow now sets the core by size.

Inverters and a buffer left by synthesis.
   Yosys took cm_rst from a QN output and inverted it again, and abc left a buffer where a double inversion had been. The flop that resets high is now mapped on its own, and ``opt_expr -full`` folds the inversions before abc.

Cell models unknown in Icarus 12.
   Icarus 12 leaves the delayed signals of the kit cells' timing checks undriven, so every clocked output of the synthesised netlist stayed unknown and the reset test read 4 unknown outputs. The benches need Icarus 13, and CI checks its version.

Real-number model
-----------------

Model with gain and offset alone was 0.138 mV off at tt.
   The stage's static error did not follow the OTA's finite gain alone. The top-plate switch leaves part of its channel charge on the held input, split between the sides by the input switches, so the held input carries a gain and an offset error, and the reference that reaches the sampling capacitors differs from the bench's. The step block run now converts +0.25 V and -0.25 V with D held at 0 and +0.375 V with D held at +1, and the model takes a sampling gain, a sampling offset and a reference gain from it. The difference at tt fell to 0.0099 mV.

Model 0.06 mV off at ss_cold.
   At ss_cold the held input bends with the input, so a sampling gain taken at +-0.25 V missed the full-scale levels, and the model's agreement was 0.0605 mV against 0.0099 mV at tt. A 16-level step run without comparators matched the stage within 7 uV, which cleared comparator kickback. The model now lets the sampling gain error grow with the square of the input (SAMPLE_CURVE_PPM), set from two conversions at D = +1, and agreed within 0.0068 mV at ss_cold.

Step run solved no operating point at ss_cold.
   The DC point in the sampling phase failed, and ngspice's fallback to a transient operating point left the outputs at vdd, so the run read a step of 12 uV. The step run now starts from DC in the amplify phase with the servos of the gain bench, releases the differential servo at 0.5 ns, and allows 1000 Newton steps. Every block run fails if its log says that a transient operating point was started.

Step files not written.
   ngspice did not expand ``$side`` inside a ``wrdata`` file name. The name is now written as ``{$side}``.

Residue and start-up extraction
-------------------------------

Residue read half a step late.
   In an ideal test deck vres switched on p2e's own edge, so the reading at the p2e crossing landed mid-step. The residue must hold past p2e's falling edge, which the stage does because p2 falls 1 ns later.

Figures printed in exponent form.
   A figure such as ``1.8e-14`` mV could look to the sign-off as a value missing its unit prefix. Figures are printed with fixed decimals.
