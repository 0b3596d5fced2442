// Model stage at the bench timing

`timescale 1ns / 1ps

module model_stage_tb #(
  parameter real GAIN_DB       = 80.0,
  parameter real GAIN_FULL_DB  = 79.0,
  parameter real BETA          = 0.42,
  parameter real LOOP_BW_MHZ   = 55.0,
  parameter real SLEW_V_PER_NS = 0.1,
  parameter real OFFSET_MV     = 0.0,
  parameter real SAMPLE_GAIN_PPM  = 0.0,
  parameter real SAMPLE_CURVE_PPM = 0.0,
  parameter real SAMPLE_OFFSET_MV = 0.0,
  parameter real REF_GAIN_PPM     = 0.0,
  parameter real THR_HI_MV     = 125.0,
  parameter real THR_LO_MV     = -125.0
);

  // Bench sources in ns: each logic edge sits at the middle of the 100 ps ramp
  localparam real Delay  = 10.0;
  localparam real Period = 100.0;
  localparam real Edge   = 0.1;
  localparam real Enable = 5.0;

  localparam real Vcm  = 0.6;
  localparam real Vref = 0.5;
  localparam real Vdd  = 1.2;

  real  vin;
  real  voutp;
  real  voutn;
  logic clk;
  logic p1;
  logic p1e;
  logic p2;
  logic p2e;
  logic en;
  logic ready;
  logic d_hi;
  logic d_lo;

  mdac_stage #(
    .GAIN_DB      (GAIN_DB),
    .GAIN_FULL_DB (GAIN_FULL_DB),
    .BETA         (BETA),
    .LOOP_BW_MHZ  (LOOP_BW_MHZ),
    .SLEW_V_PER_NS(SLEW_V_PER_NS),
    .OFFSET_MV    (OFFSET_MV),
    .SAMPLE_GAIN_PPM (SAMPLE_GAIN_PPM),
    .SAMPLE_CURVE_PPM(SAMPLE_CURVE_PPM),
    .SAMPLE_OFFSET_MV(SAMPLE_OFFSET_MV),
    .REF_GAIN_PPM    (REF_GAIN_PPM),
    .THR_HI_MV    (THR_HI_MV),
    .THR_LO_MV    (THR_LO_MV)
  ) dut (
    .vinp (Vcm + vin / 2.0),
    .vinn (Vcm - vin / 2.0),
    .voutp(voutp),
    .voutn(voutn),
    .vrefp(Vcm + Vref / 2.0),
    .vrefn(Vcm - Vref / 2.0),
    .vcm  (Vcm),
    .ibias(20.0e-6),
    .clk  (clk),
    .p1   (p1),
    .p1e  (p1e),
    .p2   (p2),
    .p2e  (p2e),
    .en   (en),
    .ready(ready),
    .d_hi (d_hi),
    .d_lo (d_lo),
    .vdd  (Vdd),
    .vss  (0.0)
  );

  // Clock and phases
  initial begin
    {clk, p1, p1e, p2, p2e} = '0;
    #(Delay + Edge / 2.0);
    forever begin
      fork
        begin clk = 1'b1; #(Period / 2.0) clk = 1'b0; end
        begin p1 = 1'b1; p1e = 1'b1; #45.0 p1e = 1'b0; #1.0 p1 = 1'b0; end
        begin #49.0 {p2, p2e} = 2'b11; #46.0 p2e = 1'b0; #1.0 p2 = 1'b0; end
      join_none
      #(Period);
    end
  end

  // Enable
  initial begin
    en = 1'b0;
    #(Enable + Edge / 2.0) en = 1'b1;
  end

  // Apply each input level at its time, from levels.txt (ns, V)
  initial begin
    integer file;
    real    at;
    real    level;
    vin  = 0.0;
    file = $fopen("levels.txt", "r");
    if (file == 0) $fatal(1, "cannot open levels.txt");
    while ($fscanf(file, "%f %f\n", at, level) == 2) begin
      #(at - $realtime);
      vin = level;
    end
    $fclose(file);
  end

  // Read the residue at each time in reads.txt (ns) into residues.txt
  initial begin
    integer file;
    integer out;
    real    at;
    file = $fopen("reads.txt", "r");
    out  = $fopen("residues.txt", "w");
    if (file == 0 || out == 0) $fatal(1, "cannot open reads.txt or residues.txt");
    $fdisplay(out, "time_ns vres d_hi d_lo ready");
    while ($fscanf(file, "%f\n", at) == 1) begin
      #(at - $realtime);
      $fdisplay(out, "%.4f %.9e %b %b %b", $realtime, voutp - voutn, d_hi, d_lo, ready);
    end
    $fclose(file);
    $fclose(out);
    $finish;
  end

endmodule
