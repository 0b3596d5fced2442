firmdac datasheet
=================

firmdac is the first stage of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2. Each conversion samples the differential input on a bottom-plate flip-around network, decides D = -1, 0 or +1 with two comparators at +-Vref/4, and amplifies the residue 2Vin - D*Vref onto its outputs during the second half of the period. The next stage samples that residue on the falling edge of p2e. Between bursts you can pull en low, and the stage then draws less than 10 uA with the clock still running.

Every figure on this page comes from the sign-off run of ``signoff/firmdac.toml`` made by ``.ci/run`` on a clean clone on 2026-12-25, with the OTA core extracted from its layout and the switches, comparators, clocking and sequencer as schematics with junction areas and estimated wire loads.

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
     - enable, asynchronous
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

While en is low the bias opens the ibias path and the phase buffers are held, with p1e high so that the top-plate switches tie the OTA inputs to vcmi, which the bias pulls low. The stage then draws 4.34 uA at ff_hot (fast, 1.26 V, 100 C) with the clock running, ibias source included.

en is synchronised to clk in two cycles, and its synchronised copy powers the bias and the phase buffers. The sequencer then holds the common-mode sense in reset for three more cycles and the comparators off for two after that, enables the comparators, and raises ready one cycle later. A low pulse on en of any length restarts the whole count, because every flop of the sequencer is cleared by en itself. Take residues only while ready is high. The first one comes 875 ns after en rises, at every corner, and the output common mode is within 1 mV of its final value by then or one conversion later (975 ns at ss_cold, ss_hot and ff_hot_low).

.. image:: startup_tt.png

The start-up run above gives en runt pulses of 0.2, 1 and 50 ns and a wake that is dropped mid-count before en rises for good at 630 ns. ready stays below 2 mV through the runt pulses.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit
   * - Residue error, common offset removed
     - 0.096 mV
     - 0.235 mV at ff_hot_low
     - 0.6 mV
   * - OTA DC gain over +-0.5 V output
     - 80.2 dB
     - 75.3 dB at ss_hot
     - 72 dB
   * - Phase margin, differential
     - 66.5 deg
     - 64.5 deg at ff_hot_low
     - 60 deg
   * - Phase margin, common mode
     - 75.2 deg
     - 69.4 deg at ss_cold
     - 45 deg
   * - Amplify-phase feedback factor
     - 0.415
     - 0.407 at ff_hot_low
     -
   * - OTA input offset sigma, 30 seeds
     - 0.98 mV
     -
     - 2 mV
   * - Comparator thresholds
     - +124.5 and -123.9 mV
     - +125.7 mV at ff_hot_low
     - 125 +- 25 mV
   * - Threshold error under mismatch, 10 seeds
     - 11.8 mV
     -
     - 25 mV
   * - Enable to first valid residue
     - 875 ns
     - 875 ns
     - 1000 ns
   * - Enable to bias current within 1%
     - 281 ns
     - 281 ns at ss_hot
     - 1000 ns
   * - Enable to output common mode within 1 mV
     - 875 ns
     - 975 ns at ss_cold
     - 1000 ns
   * - Power at 10 MS/s
     - 1.31 mW
     -
     - 3.6 mW
   * - Power-down current
     -
     - 4.34 uA at ff_hot
     - 10 uA
   * - Output noise, estimate
     - 347 uV rms
     - 406 uV rms at ff_hot_low
     - 300 uV rms (stretch)

The bias current is the ibias pin current averaged over one clock period, because clock feedthrough at each phase edge puts about 1% of ripple on it. Noise is an estimate from .noise of the amplify phase at the real feedback factor plus the sampled kT/C, since ngspice has no periodic noise analysis.

.. image:: residue_tt.png

The residue run above converts a full-scale step in each direction first, which shows any memory of the previous sample, then every mid-code level twice in a row and four levels drawn with a fixed seed, twice each. Back-to-back conversions of one level differ by at most 2.5 uV at tt and 10.7 uV at ss_cold. The plots are written by ``scripts/plots.py`` from the waveforms of the sign-off run.

The OTA core, with its common-mode feedback and bias, is drawn in Magic and measures 27,312 um2, as the layout sign-off of the same CI run reports.
