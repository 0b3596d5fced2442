// Sequencer bench around the stage model

`timescale 1ns / 1ps

module sequencer_tb;

  // Expect each output this many clk edges after en
  localparam int SyncEdges  = 2;
  localparam int CmEdges    = SyncEdges + 2;
  localparam int CmpEdges   = CmEdges + 1;
  localparam int ReadyEdges = CmpEdges + 2;

  localparam real Vcm       = 0.6;
  localparam real Vref      = 0.5;
  localparam real Threshold = Vref / 4.0;
  localparam real LimitMv   = 0.6;

  localparam int Wakes    = 5;
  localparam int Residues = 29;

  localparam int Levels = 18;

  real  vin;
  real  vinp;
  real  vinn;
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

  int   failures;
  int   edges;
  int   ready_rises;
  int   residues;
  int   level;
  real  vin_held;
  real  worst_mv;
  real  last_clock;
  real  last_fall;

  mdac_stage dut (
    .vinp (vinp),
    .vinn (vinn),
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
    .vdd  (1.2),
    .vss  (0.0)
  );

  assign vinp = Vcm + vin / 2.0;
  assign vinn = Vcm - vin / 2.0;

  // Count and report a failed check
  task automatic fail(input string what);
    failures++;
    $display("sequencer_tb: FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // Drive clk and the phases as the stage benches do
  // clk and p1 rise at 10 ns, p1e falls at 55, p1 at 56, p2 and p2e rise at 59,
  // clk falls at 60, p2e at 105 and p2 at 106 ns, every 100 ns.
  initial begin
    {clk, p1, p1e, p2, p2e} = '0;
    #10;
    forever begin
      {clk, p1, p1e} = '1;
      #45 p1e = 1'b0;
      #1  p1 = 1'b0;
      #3  {p2, p2e} = '1;
      #1  clk = 1'b0;
      #45 p2e = 1'b0;
      #1  p2 = 1'b0;
      #4;
    end
  end

  // Step the input after each sample
  // It runs through the model's sixteen levels, then +0.5 and -0.5 V.
  function automatic real input_level(input int index);
    if (index == 16) return 0.5;
    if (index == 17) return -0.5;
    return (index + 0.5) / 16.0 - 0.5;
  endfunction

  initial vin = input_level(0);
  always @(negedge clk) begin
    level = (level + 1) % Levels;
    vin   = input_level(level);
  end

  // Count clk edges since en last rose
  always @(posedge clk) begin
    last_clock = $realtime;
    if (en === 1'b1) edges++;
    #1 check_outputs();
  end

  // Restart the count when en falls
  always @(negedge en) begin
    last_fall = $realtime;
    edges = 0;
    #0.1 check_outputs();
  end

  // Compare the outputs with their counts
  task automatic check_outputs();
    logic [3:0] want;
    logic [3:0] have;
    want = {edges >= SyncEdges, edges < CmEdges, edges >= CmpEdges, edges >= ReadyEdges};
    have = {dut.bias_en, dut.cm_rst, dut.cmp_en, ready};
    if (have !== want)
      fail($sformatf("%0d edges after en: bias_en cm_rst cmp_en ready are %b, expected %b",
                     edges, have, want));
  endtask

  // Flag an output that moves away from a clk edge or the fall of en
  always @(dut.bias_en or dut.cm_rst or dut.cmp_en or ready) begin
    if ($realtime > 1.0 && $realtime != last_clock && $realtime != last_fall)
      fail($sformatf("outputs changed to %b%b%b%b away from a clk edge or the fall of en",
                     dut.bias_en, dut.cm_rst, dut.cmp_en, ready));
  end

  // Report each rise of ready
  always @(posedge ready) begin
    ready_rises++;
    $display("sequencer_tb: ready at %0.1f ns, %0d edges after en", $realtime, edges);
  end

  // Judge each residue taken after ready against 2Vin - D*Vref
  always @(negedge p1e) vin_held = vin;

  always @(negedge p2e) begin
    #0.5;
    if (ready === 1'b1) begin
      int  code;
      real ideal;
      real error_mv;
      code     = (vin_held > Threshold) - (vin_held < -Threshold);
      ideal    = 2.0 * vin_held - code * Vref;
      error_mv = (voutp - voutn - ideal) * 1.0e3;
      residues++;
      if ($abs(error_mv) > $abs(worst_mv)) worst_mv = error_mv;
      if ({d_hi, d_lo} !== {code == 1, code >= 0})
        fail($sformatf("decision d_hi d_lo = %b%b for %0.4f V in", d_hi, d_lo, vin_held));
      if (error_mv > LimitMv || error_mv < -LimitMv)
        fail($sformatf("residue %0.4f V for %0.4f V in, %0.3f mV from %0.4f V",
                       voutp - voutn, vin_held, error_mv, ideal));
    end
  end

  // Step en through the wakes, runts and drops
  task automatic rise(input real at, input string what);
    #(at - $realtime) en = 1'b1;
    $display("sequencer_tb: en rises at %0.1f ns, %s", $realtime, what);
  endtask

  task automatic fall(input real at, input string what);
    #(at - $realtime) en = 1'b0;
    $display("sequencer_tb: en falls at %0.1f ns, %s", $realtime, what);
  endtask

  task automatic runt_low(input real at, input real width);
    fall(at, $sformatf("runt low pulse of %0.1f ns", width));
    #(width) en = 1'b1;
  endtask

  task automatic runt_high(input real at, input real width);
    rise(at, $sformatf("runt high pulse of %0.1f ns", width));
    #(width) en = 1'b0;
  endtask

  initial begin
    // Start en unknown, because the RTL flops clear only on the fall of en
    en = 1'bx;
    #1 en = 1'b0;

    rise(235.0, "first wake with the clock running");
    runt_low(1637.3, 0.2);
    runt_low(2781.0, 1.0);
    runt_low(3880.0, 50.0);
    fall(5020.0, "power-down");
    runt_high(5275.0, 0.2);
    runt_high(5385.0, 1.0);
    runt_high(5490.0, 50.0);
    rise(5655.0, "wake to be dropped mid-count");
    fall(6250.0, "dropped mid-count");
    rise(6475.0, "wake for good");
    #(8200.0 - $realtime);

    // Check that every wake reached ready and every residue was judged
    if (ready_rises != Wakes)
      fail($sformatf("ready rose %0d times, expected %0d", ready_rises, Wakes));
    if (residues != Residues)
      fail($sformatf("%0d residues judged after ready, expected %0d", residues, Residues));
    $display("sequencer_tb: %0d residues judged after ready, worst error %0.4f mV",
             residues, worst_mv);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
