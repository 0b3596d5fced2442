// Wake-up sequencer

`timescale 1ns / 1ps

// cmp_en rises one cycle after cm_rst falls. The comparators held off read
// D = -1, which drives the output past full scale at a positive input, and the
// common mode starts to recover only once that ends.
module sequencer #(
  parameter int BIAS_CYCLES  = 2,
  parameter int CM_CYCLES    = 1,
  parameter int READY_CYCLES = 2
) (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic cm_rst,
  output logic cmp_en,
  output logic ready
);

  localparam int CmpStart   = BIAS_CYCLES + CM_CYCLES;
  localparam int ReadyStart = CmpStart + READY_CYCLES;

  // Reset state of the count, in which only the flop that holds cm_rst is high
  localparam logic [ReadyStart:1] Idle = ReadyStart'(1) << (BIAS_CYCLES - 1);

  logic                enable_meta;
  logic                clk_gated;
  logic [ReadyStart:1] stage;
  logic [ReadyStart:1] count;

  // Stop the clock while en is low
  // Every flop is held in reset then, and the clock tree inside the flops
  // would draw about 1.25 uA at fast, 1.26 V, 100 C. The kit's latch-based gate
  // passes only whole clock pulses, whenever en changes.
  sg13g2_slgcp_1 clock_gate (
    .GCLK(clk_gated),
    .GATE(en),
    .CLK (clk),
    .SCE (1'b0)
  );

  // Synchronise the release of en
  always_ff @(posedge clk_gated or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      bias_en     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      bias_en     <= enable_meta;
    end
  end

  // Count clk cycles since bias_en rose on a thermometer, one flop a cycle
  // count[k] rises k cycles after bias_en. The flop of count[BIAS_CYCLES] holds
  // it inverted, so that cm_rst comes straight from a flop that resets high.
  assign count = stage ^ Idle;

  // Clear every flop on en itself, not on bias_en, so that a runt low pulse
  // on en restarts the whole sequence even if the synchroniser misses it
  always_ff @(posedge clk_gated or negedge en) begin
    if (!en) stage <= Idle;
    else     stage <= {count[ReadyStart-1:1], bias_en} ^ Idle;
  end

  assign cm_rst = stage[BIAS_CYCLES];
  assign cmp_en = stage[CmpStart];
  assign ready  = stage[ReadyStart];

endmodule
