Real-number model
=================

``model/mdac_stage.sv`` is a real-number SystemVerilog model of the stage with the macro's own ports. It wakes up through the sequencer RTL itself (``rtl/sequencer.sv``), so you simulate it in Icarus with the kit's standard-cell models ``sg13g2_stdcell.v`` and ``sg13g2_udp.v``. Icarus prints "sorry: ifnone" for the specify blocks of those models, which you can ignore.

Each conversion follows the stage's equations:

1. As p1e falls, the model holds the input, vin_held = (1 + (SAMPLE_GAIN_PPM + SAMPLE_CURVE_PPM * (Vin / 0.5 V)^2) * 1e-6) * Vin + SAMPLE_OFFSET_MV, and the comparators decide D at THR_HI_MV and THR_LO_MV. The model drives d_hi and d_lo as p2 rises, later than the macro, so read D after p2 has risen. The macro's pins change about 0.9 ns after p1e falls, so between the fall of p1e and the rise of p2 the model still shows the previous decision, and a testbench that samples D on the rising edge of p2 races the model's blocking assignment.
2. As p2 rises, the target becomes the residue 2 * vin_held - D * Vref * (1 + REF_GAIN_PPM * 1e-6), less the OTA's static error seen through the feedback factor. The OTA needs the input OFFSET_MV + v * (1/A0 + b * v^2) to hold output v, with A0 from GAIN_DB and the gain over the full 0.5 V swing from GAIN_FULL_DB, and that input divided by BETA comes off the target.
3. The output slews at SLEW_V_PER_NS from zero, then settles with the single time constant 1 / (2 pi LOOP_BW_MHZ), until p2e falls and the residue is held.

The output is shorted to vcm while p1 is high and whenever bias_en falls, and the model amplifies only once bias and common mode have settled after the sequencer's bias_en and cm_rst. BIAS_SETTLE_NS (100 ns after bias_en rises) and CM_SETTLE_NS (300 ns after cm_rst falls) are not measured at each corner. They stand for the ``startup`` bench of the sign-off run named below. There the current into the ibias pin came within 1% about 100 ns after bias_en rose at every corner, while the OTA core's supply current and bias nets settled 229 to 244 ns after cm_rst fell, and the first residue amplified with the comparators enabled, 195 ns after cm_rst fell, already lay within 1 mV of the final one. With 300 ns the model's first good residue is the first one after ready, which matches the rule that residues are taken only while ready is high. The differential residue settles before the output common mode does, so CM_SETTLE_NS is shorter than the common-mode start-up time.

Parameters
----------

Every parameter is measured at the corner by a block run through the sign-off's header and netlist, so the drawn ``ota_core`` is simulated extracted. The switches, comparators and clocking are schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - GAIN_DB, GAIN_FULL_DB
     - OTA gain at zero output and over +-0.5 V, as output over the input that holds it
     - ``benches/model_gain.sp``: ota_core in the two servos of the ``ota_gain`` bench at 0, +-0.25 and +-0.5 V output
   * - OFFSET_MV
     - differential input that holds the output at zero
     - ``benches/model_gain.sp``
   * - BETA, LOOP_BW_MHZ
     - amplify-phase feedback factor at 1 MHz, and beta times the unity-gain frequency
     - ``benches/model_loop.sp``, the differential half of the ``loop`` bench
   * - SLEW_V_PER_NS
     - fastest change of the output over 0.5 ns between 10% and 90% of a 0.5 V step, the slower of the two steps
     - ``benches/model_step.sp``
   * - SAMPLE_GAIN_PPM, SAMPLE_CURVE_PPM, SAMPLE_OFFSET_MV
     - held input against the bench input: the gain error at zero input, its growth to full scale with the square of the input, and the offset
     - ``benches/model_step.sp``, conversions of +0.25 V and -0.25 V with D held at 0 and of +0.46875 V and +0.15625 V with D held at +1, solved together
   * - REF_GAIN_PPM
     - reference at the sampling capacitors against the bench's
     - ``benches/model_step.sp``, the conversion of +0.46875 V with D held at +1
   * - THR_HI_MV, THR_LO_MV
     - comparator thresholds, differential
     - ``benches/model_thresholds.sp``, both comparators bisected to 0.6 mV

The sampling and reference errors are needed because the top-plate switch leaves part of its channel charge on the held input, split between the sides by the input switches' resistance, which follows the input. ``extract.parameters`` takes each step residue back to the held input, or to the DAC level, that gives it once the OTA's static error is removed.

Model against transistors
-------------------------

The ``model`` bench (``python3 -m extract.model``, in ``signoff/parts/model.toml``) measures the parameters, runs the transistor stage through ``benches/model_stage.sp`` at the 16 levels (k + 0.5)/16 - 0.5 V for k = 0 to 15, one conversion each after ready, and runs the model with the same phase timing in Icarus (``benches/model_stage_tb.sv``). Both residues are read at the instant where the stage's p2e has fallen through 99% of vdd, as ``extract.residue`` reads it. ``agreement_mv`` is the largest difference of the raw residues, with no offset removed, and the bench prints every parameter and the CPU seconds of each run. It shares no result with another bench. The row ``model_agreement`` holds it to 0.3 mV at every corner. The bench also prints ``stage_error_mv``, the stage's largest distance from 2Vin - D*Vref, and ``agreement_ratio``, agreement_mv over that distance, taken as at least 30 uV. The project's row ``model_added`` holds the ratio to 0.2 at every corner, so the model has to account for at least four fifths of the stage's own error and not only come within 0.3 mV of it.

The figures below come from the sign-off run that ``.ci/run`` made on a clean clone of commit ad160c6 on 2026-12-26, with the OTA core extracted from its layout and the switches, comparators, clocking and sequencer as schematics. The CPU seconds are those that the bench printed for its own runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
   * - agreement_mv (at most 0.3)
     - 0.0125
     - 0.0085
     - 0.0120
     - 0.0038
     - 0.0084
   * - agreement_ratio (at most 0.2)
     - 0.105
     - 0.055
     - 0.089
     - 0.024
     - 0.041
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
   * - CPU seconds, block runs
     - 181
     - 193
     - 174
     - 212
     - 207
   * - CPU seconds, stage
     - 538
     - 523
     - 524
     - 485
     - 483
   * - CPU seconds, whole bench
     - 718
     - 717
     - 698
     - 697
     - 690

OFFSET_MV reads below 1 nV at every corner, because the drawn core has no mismatch in these runs. The model runs in Icarus in under 0.1 CPU-second. Of the block runs, ``model_step`` took 110 to 138 CPU-seconds, ``model_thresholds`` 32 to 38, ``model_gain`` 25 to 34 and ``model_loop`` 5 to 9.

The largest difference over the 16 levels lies between 3.8 uV (ff_hot) and 12.5 uV (tt), and it is 8.5 uV at ss_cold, where the held input bends most with the input (SAMPLE_CURVE_PPM of -184).

Converter
---------

The ``converter`` bench (``python3 -m extract.converter``) measures the parameters with its own block runs and converts a coherent record with the model stage: 4096 samples at 10 MS/s of a sine of 409 cycles (0.9985 MHz) at -0.5 dBFS. An ideal 9-bit back end quantises each residue over +-0.5 V into B, and the output code is B + 256 (D + 1), so one bit of overlap absorbs the comparators' errors. ``extract.spectrum`` takes the SNDR from the FFT of the codes, with DC left out and every bin but the sine's counted as noise and distortion. ``converter.sndr_db`` is a model figure and is held to the stretch row of 59 dB.

The same sign-off run, with the block runs on the extracted core, gave these model figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_hot_low
   * - sndr_db (stretch, at least 59)
     - 61.44
     - 61.41
     - 61.37
     - 61.38
     - 61.35
   * - CPU seconds, block runs and model
     - 221
     - 221
     - 209
     - 207
     - 198

``extract.spectrum`` gives 61.45 dB for an ideal 10-bit quantiser of the same record, so the model stage costs at most 0.10 dB. The model itself takes 4 to 6 CPU-seconds for the 4096 conversions.

Tolerance
---------

``signoff sim sweeps/reltol.toml model --corner tt`` runs the bench at reltol = 1e-5, ten times tighter than the sign-off runs. Run on 2026-12-25 with the model code of that day, it gave agreement_mv = 0.0099, the same as that code's sign-off run at 1e-4. No stage residue moved by more than 5.5 uV and no difference by more than 5.3 uV. The block runs and the stage took 957 CPU-seconds there. The run has not been repeated with the present model or at the other corners.

Planted faults
--------------

``tests/faults/sample_gain_sign.patch`` flips the sign of SAMPLE_GAIN_PPM in the model's held input. At tt that moves the model's residue by about 0.2 mV at full scale, inside the 0.3 mV of ``model_agreement``. The fault's command, ``python3 -m extract.model --replay tests/cases/model/tt_record.txt``, runs the patched model in Icarus on the parameters and stage residues that a model run at tt recorded, with no ngspice run, and fails where ``agreement_ratio`` exceeds 0.2. The faults check of the sign-off run read 1.81, with agreement_mv at 0.215 mV.

``tests/faults/miller_pieces_doubled.patch`` draws each Miller capacitor from four pieces where it takes two, and sizes the schematic to match. The loop bandwidth that the model takes from its block runs halves. The fault is listed in ``signoff/parts/model.toml`` against the ``loop_bandwidth`` row, because the ``loop`` bench takes seconds at each corner. The faults check of the same sign-off run read 22.2 to 28.7 MHz over the five corners on the extracted core, against at least 37 MHz.
