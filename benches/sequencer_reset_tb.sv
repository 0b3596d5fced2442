// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int Cycles = 20;

  logic clk;
  logic en;
  wire  bias_en;
  wire  cm_rst;
  wire  cmp_en;
  wire  ready;

  logic [3:0] unknown;
  int         checks;
  string      figure;

  sequencer dut (
    .clk    (clk),
    .en     (en),
    .bias_en(bias_en),
    .cm_rst (cm_rst),
    .cmp_en (cmp_en),
    .ready  (ready)
  );

  // Run the clock at 10 MHz from 10 ns
  initial begin
    clk = 1'b0;
    #10;
    forever begin
      clk = 1'b1;
      #50 clk = 1'b0;
      #50;
    end
  end

  // Flag every output that is ever unknown after reset
  task automatic check(input string when);
    logic [3:0] now;
    now = {$isunknown(bias_en), $isunknown(cm_rst), $isunknown(cmp_en), $isunknown(ready)};
    checks++;
    if (now != '0)
      $display("sequencer_reset_tb: unknown at %0.1f ns (%s): bias_en cm_rst cmp_en ready = %b%b%b%b",
               $realtime, when, bias_en, cm_rst, cmp_en, ready);
    unknown |= now;
  endtask

  initial begin
    unknown = '0;
    if (!$value$plusargs("figure=%s", figure)) figure = "unknown_outputs";

    // Hold en low with the clock running
    // en starts unknown and falls at 1 ns, because the RTL flops clear only on
    // the fall of en; the netlist's flops clear on its level either way.
    en = 1'bx;
    #1 en = 1'b0;
    $display("sequencer_reset_tb: en low from 1 ns, clock running");

    #1 check("after reset");
    repeat (Cycles) begin
      @(posedge clk) #1 check("after a rising clk edge");
      @(negedge clk) #1 check("after a falling clk edge");
    end

    $display("sequencer_reset_tb: %0d checks over %0d clk cycles, outputs %b%b%b%b",
             checks, Cycles, bias_en, cm_rst, cmp_en, ready);
    $display("%s = %0d", figure, $countones(unknown));
    $finish;
  end

  // Catch an output that goes unknown between checks
  always @(bias_en or cm_rst or cmp_en or ready)
    if ($realtime >= 2.0) check("on an output change");

endmodule
