firmdac datasheet
=================

firmdac is the first stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. Each conversion samples the differential input on a bottom-plate flip-around network, decides D = -1, 0 or +1 with two comparators at +-Vref/4, and amplifies the residue 2Vin - D*Vref onto its outputs during the second half of the period. The next stage samples that residue on the falling edge of p2e. Between bursts you can pull en low, and the stage then draws less than 10 uA with the clock still running.

Every figure on this page comes from the sign-off run of ``signoff/firmdac.toml`` and ``signoff/ota_core.toml`` made by ``.ci/run`` on a clean clone of commit ad160c6 on 2026-12-26, unless it names another run. The stage ran with the OTA core extracted from its layout and the switches, comparators, clocking and sequencer as schematics with junction areas and estimated wire loads. Figures of the real-number model and of the converter built from it are marked as model figures.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 1.14 to 1.26 V, 1.20 V typical
   * - Temperature
     - 0 to 100 C
   * - Signal common mode vcm
     - 0.60 V, from outside
   * - References vrefp, vrefn
     - vcm + 0.25 V and vcm - 0.25 V (Vref = 0.5 V differential)
   * - Input range
     - +-0.5 V differential
   * - Reference current ibias
     - 20 uA into the ibias pin from a PMOS source on vdd
   * - Clock
     - 10 MHz, with phases p1, p1e, p2 and p2e as below

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input
   * - voutp, voutn
     - out
     - residue, +-0.5 V differential, valid as p2e starts to fall
   * - vrefp, vrefn, vcm
     - in
     - references and common mode
   * - ibias
     - in
     - reference current, opened inside while en is low
   * - clk, p1, p1e, p2, p2e
     - in
     - clock and non-overlapping phases
   * - en
     - in
     - enable, asynchronous; hold it low while vdd comes up
   * - ready
     - out
     - high while residues are valid
   * - d_hi, d_lo
     - out
     - decision: both high for D = +1, d_lo alone for D = 0, both low for D = -1
   * - vdd, vss
     - supply
     - one supply

Timing
------

One conversion takes 100 ns, counted from the rising edge of clk.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - clk, p1 and p1e rise, and the input is sampled
   * - 45
     - p1e falls, which opens the top plates and fires the comparators
   * - 46
     - p1 falls and opens the bottom plates
   * - 49
     - p2 and p2e rise, and the DAC switches follow D
   * - 95
     - p2e falls, and the next stage takes the residue
   * - 96
     - p2 falls

d_hi and d_lo change about 0.9 ns after each falling edge of p1e at tt and hold until the next one.

The residue is judged where p2e has fallen to 99% of vdd. As soon as p2e leaves vdd, the next stage's top-plate switch starts to push its channel charge onto the outputs. In the tt residue run the outputs had moved by at most 7 uV at the 99% point, against 102 uV at 90% and 294 uV at 50%, compared with 2 ns before the edge. That kick belongs to the next stage's own sampling error.

Power-down and wake-up
----------------------

While en is low the bias opens the ibias path and the phase buffers are held, with p1e high so that the top-plate switches tie the OTA inputs to vcmi, which the bias pulls low. The stage then draws 4.18 uA at ff_hot (fast, 1.26 V, 100 C) with the clock running, ibias source included.

en is synchronised to clk in two cycles, and its synchronised copy powers the bias and the phase buffers. The sequencer then holds the common-mode sense in reset for two more cycles, enables the comparators one cycle after it releases the sense, and raises ready two cycles later, at the seventh clk edge after en. A low pulse on en of any length restarts the whole count, because every flop of the sequencer is cleared by en itself.

Hold en low while vdd comes up. The sequencer's flops are cleared only while en is low, so with en high at power-up ready can rise before the count, while the residues are not yet valid. The macro has no power-on reset of its own.

Take residues only while ready is high. The start-up run raises en 40 ps before a clk edge, too late for the clock gate to pass that edge, so the count runs from the next one, which is the longest wait that en can meet. There the first counted edge came 100.2 ns after en and ready rose 700.4 ns after en at tt, and the first residue after ready, taken 795 ns after en, lay within 1 mV of its final value at every corner. The output common mode was within 1 mV of its final value by then, or one conversion later (895 ns) at tt and ss_hot after a wake at +0.5 V input: the comparators, held off until cmp_en, read D = -1 and drive the output past full scale, and the common mode recovers only after that. The OTA core's bias settles 630 to 645 ns after en, 229 to 244 ns after cm_rst is released, because the second stage's current follows the output common mode, which the CMFB leaves open while cm_rst holds its sense in reset.

.. image:: startup_tt.png

The start-up run above gives en runt pulses of 0.2, 1 and 50 ns and a wake that is dropped mid-count. It then wakes the stage at 510 ns with +0.5 V at the input, powers it down at 1620 ns, and wakes it again at 1710 ns with -0.5 V. The dotted line marks the first residue after ready of the second wake. ready stays below 0.5 mV through the runt pulses and the dropped wake at every corner. The ibias trace is the current into the ibias pin over the bench's 20 uA.

Characteristics
---------------

The table gives every figure at each corner of the sign-off: typical (tt, 1.20 V, 27 C), slow at 1.14 V and 0 C (ss_cold) and 100 C (ss_hot), and fast at 100 C and 1.26 V (ff_hot) or 1.14 V (ff_hot_low). A limit is a maximum or a minimum as the figure's sense implies. Empty cells belong to figures taken at one corner only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
   * - Residue error, common offset removed (mV)
     - 0.6
     - 0.096
     - 0.139
     - 0.181
     - 0.180
     - 0.238
   * - Back-to-back difference of one level (uV)
     - 50
     - 3.1
     - 10.5
     - 2.6
     - 0.6
     - 2.7
   * - OTA DC gain over +-0.5 V output (dB)
     - 72
     - 80.19
     - 79.78
     - 75.32
     - 79.07
     - 76.59
   * - Phase margin, differential (deg)
     - 60
     - 66.45
     - 68.22
     - 68.40
     - 65.11
     - 64.49
   * - Phase margin, common mode (deg)
     - 45
     - 75.23
     - 69.43
     - 76.40
     - 76.00
     - 75.53
   * - Loop bandwidth, beta times unity gain (MHz)
     - 37
     - 55.7
     - 51.7
     - 43.0
     - 55.2
     - 54.3
   * - Amplify-phase feedback factor
     -
     - 0.4153
     - 0.4215
     - 0.4225
     - 0.4074
     - 0.4069
   * - Slew rate, differential (V/ns)
     -
     - 0.095
     - 0.077
     - 0.088
     - 0.118
     - 0.114
   * - Replica loop phase margin (deg)
     - 60
     - 68.2
     - 76.0
     - 72.5
     - 64.5
     - 64.8
   * - Least Vds - Vdsat of an OTA device (mV)
     - 50
     - 61.2
     - 56.0
     - 53.3
     - 60.9
     - 55.4
   * - Output common mode against vcm (mV)
     - 10
     - 0.11
     - 0.03
     - 0.67
     - 1.51
     - 1.32
   * - Upper threshold (mV)
     - 100 to 150
     - 124.5
     - 124.5
     - 125.1
     - 125.1
     - 125.7
   * - Lower threshold (mV)
     - -150 to -100
     - -123.9
     - -124.5
     - -124.5
     - -124.5
     - -124.5
   * - Enable to first valid residue (ns)
     - 1000
     - 795
     - 795
     - 795
     - 795
     - 795
   * - Enable to OTA core bias settled (ns)
     - 1000
     - 635
     - 638
     - 645
     - 630
     - 638
   * - Enable to output common mode within 1 mV (ns)
     - 1000
     - 895
     - 795
     - 895
     - 795
     - 795
   * - Power at 10 MS/s (mW)
     - 3.6
     - 1.31
     -
     -
     -
     -
   * - Power-down current (uA)
     - 10
     -
     -
     -
     - 4.18
     -
   * - OTA input offset sigma, 30 seeds (mV)
     - 2
     - 0.98
     -
     -
     -
     -
   * - Output noise, estimate (uV rms)
     - 300 (stretch)
     - 287.5
     - 231.0
     - 287.7
     - **364.5**
     - **357.7**
   * - Model against transistors, 16 levels (mV)
     - 0.3
     - 0.0125
     - 0.0085
     - 0.0120
     - 0.0038
     - 0.0084
   * - Converter SNDR at 1 MHz, model (dB)
     - 59 (stretch)
     - 61.44
     - 61.41
     - 61.37
     - 61.38
     - 61.35

Bold figures miss their limit. Noise is an estimate, since ngspice has no periodic noise analysis: a .noise run of the amplify phase read on the charge that the next stage holds, plus the kT/C that the sampling phase leaves at the measured feedback factor. The next stage's own kT/C, 118 uV at tt, is left out. The noise meets its stretch goal of 300 uV rms at tt, ss_cold and ss_hot and misses it at ff_hot and ff_hot_low. The OTA core's bias counts as settled once the OTA core's supply current, averaged over one clock period because clock feedthrough at each phase edge puts about 1% of ripple on it, is within 1% of its final value and its bias nets vbcm and vcmi are within 1 mV. Under fixed-seed mismatch at tt the residue error stayed between 0.087 and 0.290 mV over five seeds with every decision legal, and the threshold error was at most 11.8 mV over ten seeds.

Residue
~~~~~~~

.. image:: residue_tt.png

The residue run converts a full-scale step in each direction first, which shows any memory of the previous sample, then every mid-code level twice in a row and four levels drawn with a fixed seed, twice each. Take the residue where p2e has fallen to 99% of vdd.

.. image:: transfer_tt.png

The model bench converts the 16 levels (k + 0.5)/16 - 0.5 V for k = 0 to 15 once each on the transistors and in the model. The lower panel gives the model's residue less the stage's.

Amplify phase and stability
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: settling_tt.png

The largest step of the residue run (Vin = 0.5 V) is within 0.6 mV of its final value 18.4 ns after p2 rises, out of the 46 ns amplify window.

.. image:: loop_tt.png

The loop bench breaks both loops at the OTA outputs with the flip-around network, its switches and the next stage's load in place.

.. image:: replica_tt.png

The vbcm replica inside the bias is a loop of its own. Its return ratio is read from the impedance at vbcm with the loop running and with its inner node held at AC ground.

Offset
~~~~~~

.. image:: offset_tt.png

The offset is untrimmed and comes from 30 fixed-seed mismatch samples of the extracted core in unity feedback.

Layout
------

The OTA core (ota, cmfb and bias) is drawn in Magic with a common-centroid input pair and symmetric Miller capacitors. It measures 27,312 um2, holds 97 devices and 17 ports, is clean in the kit's DRC deck and matches its schematic in LVS. The farthest N+ point lies 17.2 um from a substrate tie, against 20 um allowed. The switches, the comparators and the clocking are not drawn yet.

.. image:: ota_core_layout.png

The sequencer goes through the kit's OpenROAD flow on sg13g2_stdcell. It holds 26 cells besides fill, routed with no violation on a die of 97 um a side. With a 5% derate the worst setup slack is 14.763 ns (slow corner) and the worst hold slack 0.259 ns (fast corner), for a clk of 50 MHz, five times the stage's clock.

.. image:: sequencer_layout.png

Real-number model
-----------------

``model/mdac_stage.sv`` models the stage in SystemVerilog with the macro's own ports, so you can drop it into a converter testbench in place of the transistors, provided that the testbench reads D after p2 has risen (below). Analog pins are ``real`` (volts), and the logic pins are ``logic``. It instantiates ``rtl/sequencer.sv``, which in turn uses the kit's clock gate, so compile it with the kit's cell models:

.. code-block:: sh

   L=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
   iverilog -g2012 -o stage model/mdac_stage.sv rtl/sequencer.sv \
       $L/sg13g2_stdcell.v $L/sg13g2_udp.v your_testbench.sv

You need Icarus 13 or later. Icarus prints "sorry: ifnone" for the specify blocks of the cell models, which you can ignore. Drive en low through a falling edge at the start, because the RTL's flops clear on the edge of en.

Each conversion follows the stage's equations. As p1e falls the model holds the input and decides D at THR_HI_MV and THR_LO_MV. The model drives d_hi and d_lo as p2 rises, later than the macro, so read D after p2 has risen. The macro's pins change about 0.9 ns after p1e falls, so between the fall of p1e and the rise of p2 the model still shows the previous decision, and a testbench that samples D on the rising edge of p2 races the model's blocking assignment. As p2 rises the output slews at SLEW_V_PER_NS and then settles with the time constant of LOOP_BW_MHZ toward 2Vin - D*Vref, less the OTA's static error from GAIN_DB and GAIN_FULL_DB seen through BETA, plus the offset and the sampling and reference errors. The output holds from p2e's fall and returns to vcm while p1 is high. The model amplifies only once the sequencer has released the bias and the common mode, so its ready and residues follow the same wake-up as the macro.

Set its parameters from the model parameters measured at your corner. The values in the macro's sign-off run are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
   * - GAIN_DB
     - 81.41
     - 81.29
     - 77.42
     - 80.35
     - 78.83
   * - GAIN_FULL_DB
     - 81.02
     - 80.81
     - 76.79
     - 79.95
     - 78.16
   * - BETA
     - 0.4153
     - 0.4215
     - 0.4225
     - 0.4074
     - 0.4069
   * - LOOP_BW_MHZ
     - 55.69
     - 51.74
     - 42.97
     - 55.20
     - 54.34
   * - SLEW_V_PER_NS
     - 0.0948
     - 0.0769
     - 0.0876
     - 0.1179
     - 0.1144
   * - SAMPLE_GAIN_PPM
     - 110.3
     - 235.5
     - -28.5
     - -111.5
     - -148.4
   * - SAMPLE_CURVE_PPM
     - -25.9
     - -184.2
     - -6.4
     - 24.6
     - 33.4
   * - SAMPLE_OFFSET_MV
     - 0.0030
     - 0.0015
     - 0.0022
     - 0.0050
     - 0.0043
   * - REF_GAIN_PPM
     - -81.0
     - -82.0
     - -100.3
     - -88.7
     - -109.3
   * - THR_HI_MV
     - 124.71
     - 124.71
     - 125.29
     - 125.29
     - 125.29
   * - THR_LO_MV
     - -124.12
     - -124.71
     - -124.71
     - -124.71
     - -124.71

OFFSET_MV is zero in these runs, because they have no mismatch. For an offset, add the OTA input offset of your mismatch sample (0.98 mV sigma at tt). The model's residues lie within 0.0125 mV of the transistors' at every corner, at most 11% of the transistors' own error from 2Vin - D*Vref. A 10-bit converter of the model stage with an ideal 9-bit back end and digital correction reaches 61.35 to 61.44 dB SNDR on a 1 MHz sine at 10 MS/s, against 61.45 dB for an ideal 10-bit quantiser, which is a model figure. The Real-number model document gives the block run behind each parameter.
