// Wake-up sequencer

`timescale 1ns / 1ps

module sequencer #(
  parameter int BIAS_CYCLES  = 3,
  parameter int CM_CYCLES    = 2,
  parameter int READY_CYCLES = 1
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
  localparam int Width      = $clog2(ReadyStart + 1);

  logic             enable_meta;
  logic             clk_gated;
  logic [Width-1:0] count;
  logic [Width-1:0] count_next;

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

  // Count clk cycles since bias_en rose, holding at the end
  assign count_next = (count == Width'(ReadyStart)) ? count : count + 1'b1;

  // Register every output from the next count so none can glitch.
  // Every flop here is cleared by en itself, not by bias_en, so a runt low
  // pulse on en restarts the whole sequence even if the synchroniser misses it.
  always_ff @(posedge clk_gated or negedge en) begin
    if (!en) begin
      count  <= '0;
      cm_rst <= 1'b1;
      cmp_en <= 1'b0;
      ready  <= 1'b0;
    end else if (bias_en) begin
      count  <= count_next;
      cm_rst <= count_next < Width'(BIAS_CYCLES);
      cmp_en <= count_next >= Width'(CmpStart);
      ready  <= count_next >= Width'(ReadyStart);
    end
  end

endmodule
