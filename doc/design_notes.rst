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
   The sign-off takes only the named subcircuit from a cell's netlist, so an ``ota_core`` that called ``ota``, ``cmfb`` and ``bias`` lost its contents. ``ota_core`` is written as one flat cell, and each leaf cell is listed on its own.

Bias and start-up
-----------------

Bias start-up timed on clock feedthrough.
   The ibias current carries about 1% of clock feedthrough at each phase edge, so a sample-by-sample band read the bias as settling 1280 ns after en at tt. The current is now judged on its average over one clock period, which settles 280 ns after en at every corner.

ready at power-up.
   ready rose to 0.16 V for about a nanosecond while the supply ramped through 0.8 V, before the flops hold a state. The runt figure of the start-up bench starts at 10 ns. Through the runt en pulses ready stays below 3 mV.

Comparator thresholds
---------------------

Threshold bench too slow for every corner.
   Eleven bisection steps of two conversions each took 180 s a run, and the mismatch row needs ten seeds. The bisection now reads the first conversion after the DC state over a 300 mV window in nine steps (0.6 mV resolution), which takes 87 s, while the decision-time runs keep a known previous decision.

Wake-up sequencer
-----------------

Undriven outputs after synthesis.
   Yosys's ``check -assert`` reported undriven outputs because the standard cells' pin directions were unknown. The synthesis script now reads the Liberty file with ``read_liberty -lib`` before the RTL.

An inverter after the cm_rst flop.
   Yosys mapped cm_rst, which resets high, onto a flop without an inverted output and added an inverter. The script excludes the ``sg13g2_dfrbpq`` cells, so cm_rst comes straight from the QN output of ``sg13g2_dfrbp_1``.

Unknown outputs in the RTL simulation.
   With en low from time zero there is no falling edge, so the RTL's asynchronous reset never fired, while the gate-level cells cleared on the level. Reset tests must start with en high and drop it.

Residue and start-up extraction
-------------------------------

Residue read half a step late.
   In an ideal test deck vres switched on p2e's own edge, so the reading at the p2e crossing landed mid-step. The residue must hold past p2e's falling edge, which the stage does because p2 falls 1 ns later.

Figures printed in exponent form.
   A figure such as ``1.8e-14`` mV could look to the sign-off as a value missing its unit prefix. Figures are printed with fixed decimals.
