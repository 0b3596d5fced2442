// 1.5-bit MDAC stage, real-number model

`timescale 1ns / 1ps

module mdac_stage #(
  // OTA and amplify-phase loop
  parameter real GAIN_DB        = 80.0,
  parameter real GAIN_FULL_DB   = 79.0,
  parameter real BETA           = 0.42,
  parameter real LOOP_BW_MHZ    = 55.0,
  parameter real SLEW_V_PER_NS  = 0.1,
  parameter real OFFSET_MV      = 0.0,

  // sampled input against the bench input: (1 + gain error) vin + offset, with a
  // gain error that grows by SAMPLE_CURVE_PPM from zero input to full scale
  parameter real SAMPLE_GAIN_PPM  = 0.0,
  parameter real SAMPLE_CURVE_PPM = 0.0,
  parameter real SAMPLE_OFFSET_MV = 0.0,

  // reference at the sampling capacitors against the bench's
  parameter real REF_GAIN_PPM     = 0.0,

  // comparators, differential input
  parameter real THR_HI_MV      = 125.0,
  parameter real THR_LO_MV      = -125.0,

  // wake-up after bias_en and after cm_rst falls
  parameter real BIAS_SETTLE_NS = 100.0,
  parameter real CM_SETTLE_NS   = 300.0,

  parameter real STEP_NS        = 0.1
) (
  input  real  vinp,
  input  real  vinn,
  output real  voutp,
  output real  voutn,
  input  real  vrefp,
  input  real  vrefn,
  input  real  vcm,
  input  real  ibias,
  input  logic clk,
  input  logic p1,
  input  logic p1e,
  input  logic p2,
  input  logic p2e,
  input  logic en,
  output logic ready,
  output logic d_hi,
  output logic d_lo,
  input  real  vdd,
  input  real  vss
);

  // GAIN_DB holds at zero output and GAIN_FULL_DB over the full 0.5 V swing,
  // both as output over the input that holds it.
  localparam real FullScale   = 0.5;
  localparam real GainZero    = 10.0 ** (GAIN_DB / 20.0);
  localparam real GainFull    = 10.0 ** (GAIN_FULL_DB / 20.0);
  localparam real Tau         = 1.0e3 / (2.0 * 3.14159265358979 * LOOP_BW_MHZ);
  localparam real SlewLimited = SLEW_V_PER_NS * Tau;

  logic bias_en;
  logic cm_rst;
  logic cmp_en;

  real  bias_on_at;
  real  cm_free_at;
  real  vin_held;
  real  start;
  real  target;
  real  residue;
  logic high;
  logic low;
  logic amplifying;

  // Wake-up sequencer, the synthesised RTL itself
  sequencer sequencer (
    .clk    (clk),
    .en     (en),
    .bias_en(bias_en),
    .cm_rst (cm_rst),
    .cmp_en (cmp_en),
    .ready  (ready)
  );

  // OTA input that holds output v: offset plus v over the gain there
  function automatic real ota_input(input real v);
    real ratio;
    ratio = v / FullScale;
    return OFFSET_MV * 1.0e-3 + v * (1.0 / GainZero + (1.0 / GainFull - 1.0 / GainZero) * ratio * ratio);
  endfunction

  // Held input: the sampling gain error follows the square of the input
  function automatic real held_input(input real v);
    real ratio;
    ratio = v / FullScale;
    return (1.0 + (SAMPLE_GAIN_PPM + SAMPLE_CURVE_PPM * ratio * ratio) * 1.0e-6) * v
           + SAMPLE_OFFSET_MV * 1.0e-3;
  endfunction

  // Settled residue: that input, seen through the feedback factor, comes off the ideal
  function automatic real closed_loop(input real ideal);
    real v;
    v = ideal;
    repeat (3) v = ideal - ota_input(v) / BETA;
    return v;
  endfunction

  // Residue after slewing then single-pole settling for time t
  function automatic real settle(input real from, input real to, input real t);
    real step;
    real sign;
    real slewing;
    step = to - from;
    sign = step > 0.0 ? 1.0 : -1.0;
    if ($abs(step) <= SlewLimited)
      return to - step * $exp(-t / Tau);
    slewing = ($abs(step) - SlewLimited) / SLEW_V_PER_NS;
    if (t < slewing)
      return from + sign * SLEW_V_PER_NS * t;
    return to - sign * SlewLimited * $exp(-(t - slewing) / Tau);
  endfunction

  // Amplifier awake once its bias and common mode have settled
  function automatic logic awake();
    return bias_en && !cm_rst && $realtime >= bias_on_at && $realtime >= cm_free_at;
  endfunction

  // Track the settling times of bias and common mode
  initial begin
    bias_on_at = 1.0e30;
    cm_free_at = 1.0e30;
    residue    = 0.0;
    amplifying = 1'b0;
    high       = 1'b0;
    low        = 1'b0;
  end

  always @(posedge bias_en) bias_on_at = $realtime + BIAS_SETTLE_NS;

  // Drop the residue to vcm as soon as the bias goes down
  always @(negedge bias_en) begin
    bias_on_at = 1.0e30;
    amplifying = 1'b0;
    residue    = 0.0;
  end
  always @(negedge cm_rst) cm_free_at = $realtime + CM_SETTLE_NS;
  always @(posedge cm_rst) cm_free_at = 1.0e30;

  // Sample on p1e and decide at the thresholds
  // The top-plate switch leaves part of its channel charge on the held input, split
  // by the input switches' resistance, which the sampling error stands for.
  // Comparators held off by cmp_en leave both outputs low, which reads as D = -1.
  always @(negedge p1e) begin
    vin_held = held_input(vinp - vinn);
    high = cmp_en && ((vinp - vinn) * 1.0e3 > THR_HI_MV);
    low  = cmp_en && ((vinp - vinn) * 1.0e3 > THR_LO_MV);
  end

  // Short the outputs while sampling
  always @(posedge p1) begin
    amplifying = 1'b0;
    residue    = 0.0;
  end

  // Amplify toward 2Vin - D*Vref with the static error of the OTA
  always @(posedge p2) begin
    d_hi  = high;
    d_lo  = low;
    start = $realtime;
    if (awake()) begin
      target = closed_loop(2.0 * vin_held - ((high ? 1.0 : 0.0) + (low ? 1.0 : 0.0) - 1.0)
                           * (1.0 + REF_GAIN_PPM * 1.0e-6) * (vrefp - vrefn));
      amplifying = 1'b1;
    end
  end

  always #(STEP_NS) if (amplifying) residue = settle(0.0, target, $realtime - start);

  // Hold the residue once p2e falls
  always @(negedge p2e) if (amplifying) begin
    residue    = settle(0.0, target, $realtime - start);
    amplifying = 1'b0;
  end

  assign voutp = vcm + residue / 2.0;
  assign voutn = vcm - residue / 2.0;

endmodule
