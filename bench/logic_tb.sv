// Testbench of pcg_bist on behavioural SBL chains, clocked as the generator's PC and PC_B would clock them.
`timescale 1ps / 1ps

module sbl_chain #(
    parameter int STAGES = 5,     // the conversion buffer, four buffers and the SAFF with the last of them
    parameter int STAGE_PS = 150  // evaluation delay of each stage
) (
    input  logic launch,       // CLK for chain A, its inverse for chain B
    input  logic din,
    input  logic invert,       // inverts the bit taken by the conversion buffer
    input  logic stuck,
    input  logic stuck_value,
    output logic dout
);

  // The conversion buffer takes din as its phase rises, which is launch falling, and the buffers follow on
  // alternating phases. The sense-amplifier flip-flop holds the last buffer's bit until the sample. A bit
  // launched on that same falling edge is taken a period later, because the window closes before DIN moves.
  logic [STAGES-1:0] stage;

  always @(negedge launch) stage[0] <= #STAGE_PS din ^ invert;

  for (genvar i = 1; i < STAGES; i++) begin : gen_stage
    if (i % 2 == 1) begin : gen_rising
      always @(posedge launch) stage[i] <= #STAGE_PS stage[i-1];
    end else begin : gen_falling
      always @(negedge launch) stage[i] <= #STAGE_PS stage[i-1];
    end
  end

  assign dout = stuck ? stuck_value : stage[STAGES-1];

endmodule


module pcg_bist_logic_tb;
  localparam int LATENCY = 4;
  localparam int COMPARES = 32;
  localparam int CASES = 13;
  localparam int CYCLES = 50;       // CLK periods after the reset is released, past the last compare
  localparam int RELEASE = 2;       // edges of its own clock that each chain stays in reset after rst_n rises
  localparam int STAGE_PS = 150;

  int period_ps = 1700;
  int high_ps, low_ps;
  int failures = 0;
  int cases_run = 0;
  int reset_unknowns = 0;

  logic clk, rst_n;
  wire dout_a, dout_b;
  logic running = 0;                // CLK toggles only while this is set
  logic [13:0] out;
  logic din_a, din_b;
  logic [5:0] good_a, good_b;
  assign {good_b, good_a, din_b, din_a} = out;

  logic invert_a = 0, invert_b = 0;
  logic stuck_a = 0, stuck_b = 0;
  logic stuck_value_a = 0, stuck_value_b = 0;

  // DESIGN AND CHAINS
  pcg_bist #(.LATENCY_A(LATENCY), .LATENCY_B(LATENCY), .COMPARES(COMPARES)) dut (
      .in ({rst_n, dout_b, dout_a, clk}),
      .out(out)
  );

  sbl_chain #(.STAGE_PS(STAGE_PS)) chain_a (
      .launch(clk), .din(din_a), .invert(invert_a), .stuck(stuck_a), .stuck_value(stuck_value_a),
      .dout(dout_a)
  );

  sbl_chain #(.STAGE_PS(STAGE_PS)) chain_b (
      .launch(~clk), .din(din_b), .invert(invert_b), .stuck(stuck_b), .stuck_value(stuck_value_b),
      .dout(dout_b)
  );

  // CLOCK
  always begin
    wait (running);
    clk = 1;
    #high_ps;
    clk = 0;
    #low_ps;
  end

  // LAUNCHED BITS
  // Each chain's edges are counted from the release of its own registers, which is RELEASE edges after
  // rst_n rises, and the bit of each counted edge is recorded just after the opposite edge that launches it.
  localparam int RECORD = 256;
  int edges_a = 0, edges_b = 0;
  int waited_a = 0, waited_b = 0;
  logic [0:RECORD-1] sent_a, sent_b;

  always @(posedge clk) if (rst_n === 1'b1) begin
    if (waited_a < RELEASE) begin
      waited_a++;
    end else if (edges_a < RECORD) begin
      edges_a++;
      @(negedge clk) #1 sent_a[edges_a-1] = din_a;
    end
  end

  always @(negedge clk) if (rst_n === 1'b1) begin
    if (waited_b < RELEASE) begin
      waited_b++;
    end else if (edges_b < RECORD) begin
      edges_b++;
      @(posedge clk) #1 sent_b[edges_b-1] = din_b;
    end
  end

  // CHECKS
  task automatic check(input string name, input logic [5:0] value, input int want);
    if (value !== 6'(want)) begin
      $display("FAIL %s = %0d, expected %0d", name, value, want);
      failures++;
    end
  endtask

  function automatic int zeros(input logic [0:RECORD-1] bits);
    int count = 0;
    for (int i = 0; i < COMPARES; i++) if (bits[i] === 1'b0) count++;
    return count;
  endfunction

  function automatic int ones(input logic [0:RECORD-1] bits);
    int count = 0;
    for (int i = 0; i < COMPARES; i++) if (bits[i] === 1'b1) count++;
    return count;
  endfunction

  // Every launched bit must follow x^7 + x^6 + 1 from the seven before it.
  function automatic int prbs_errors(input logic [0:RECORD-1] bits, input int size);
    int count = 0;
    for (int i = 7; i < size; i++) if (bits[i] !== (bits[i-6] ^ bits[i-7])) count++;
    return count;
  endfunction

  task automatic hold_reset(input logic clocked);
    running = 0;
    clk = 0;
    rst_n = 0;
    #(2 * period_ps);
    running = clocked;
    #(3 * period_ps);
  endtask

  task automatic release_reset;
    edges_a = 0;
    edges_b = 0;
    waited_a = 0;
    waited_b = 0;
    sent_a = 'x;
    sent_b = 'x;
    rst_n = 1;
  endtask

  task automatic start(input logic clocked);
    hold_reset(clocked);
    if (clocked) @(negedge clk);
    #(low_ps / 2);
    release_reset();
  endtask

  // The release comes offset_ps after an edge of chain A (rising) or chain B (falling).
  task automatic start_at_edge(input logic rising, input int offset_ps);
    hold_reset(1);
    if (rising) begin
      @(negedge clk);
      #(low_ps + offset_ps);
    end else begin
      @(posedge clk);
      #(high_ps + offset_ps);
    end
    release_reset();
  endtask

  function automatic string edge_name(input logic rising, input int offset_ps);
    string clock_edge, side;
    clock_edge = rising ? "rising" : "falling";
    side = offset_ps < 0 ? "before" : "after";
    if (offset_ps == 0) return $sformatf("reset released at a %s edge", clock_edge);
    return $sformatf("reset released %0d ps %s a %s edge", offset_ps < 0 ? -offset_ps : offset_ps, side,
                     clock_edge);
  endfunction

  // Each count is read at the end of the window and again ten periods later, since it must hold.
  task automatic judge(input string name, input int want_a, input int want_b);
    check({name, ": good_a"}, good_a, want_a);
    check({name, ": good_b"}, good_b, want_b);
    #(10 * period_ps);
    check({name, ": good_a held"}, good_a, want_a);
    check({name, ": good_b held"}, good_b, want_b);
    $display("case %s at %0d ps: good_a %0d, good_b %0d", name, period_ps, good_a, good_b);
    cases_run++;
  endtask

  task automatic finish(input string name, input int want_a, input int want_b);
    #(CYCLES * period_ps);
    judge(name, want_a, want_b);
  endtask

  // RESET WITH UNKNOWN INPUTS
  task automatic count_unknowns(input string when);
    int count = 0;
    for (int i = 0; i < 14; i++) if (out[i] !== 1'b0 && out[i] !== 1'b1) count++;
    if (count > 0) $display("FAIL %0d outputs unknown %s: %b", count, when, out);
    reset_unknowns += count;
  endtask

  task automatic reset_test;
    clk = 1'bx;
    rst_n = 1'bx;
    force dout_a = 1'bx;
    force dout_b = 1'bx;
    #100;
    rst_n = 0;
    #100;
    count_unknowns("with the reset asserted and every input unknown");
    repeat (3) begin
      #(period_ps / 2) clk = 0;
      #(period_ps / 2) clk = 1;
    end
    #100;
    count_unknowns("after three clock periods in reset");
    release dout_a;
    release dout_b;
  endtask

  // CASES
  int want;
  int edge_offsets[3] = '{-1, 0, 1};

  initial begin
    if ($value$plusargs("period_ps=%d", period_ps)) $display("CLK period %0d ps", period_ps);
    high_ps = period_ps / 2;
    low_ps = period_ps - high_ps;

    reset_test();

    // Each stage must settle within its half period, or no case can run.
    if (high_ps <= STAGE_PS + 10) begin
      $display("FAIL a CLK period of %0d ps leaves the chains no time", period_ps);
    end else begin
      start(1);
      finish("clean", COMPARES, COMPARES);
      if (edges_a < COMPARES + LATENCY || edges_b < COMPARES + LATENCY) begin
        $display("FAIL fewer than %0d bits launched", COMPARES);
        failures++;
      end
      // The last counted edge's bit may not be recorded yet.
      if (prbs_errors(sent_a, edges_a - 1) != 0 || prbs_errors(sent_b, edges_b - 1) != 0
          || ones(sent_a) == 0 || ones(sent_b) == 0) begin
        $display("FAIL the launched bits are not PRBS7");
        failures++;
      end

      // The tenth bit is inverted in the conversion buffer, which takes it a period and a half after the edge
      // that counts it.
      start(1);
      wait (edges_a == 11);
      invert_a = 1;
      wait (edges_a == 12);
      invert_a = 0;
      finish("inverted bit in chain A", COMPARES - 1, COMPARES);

      start(1);
      wait (edges_b == 11);
      invert_b = 1;
      wait (edges_b == 12);
      invert_b = 0;
      finish("inverted bit in chain B", COMPARES, COMPARES - 1);

      // A stuck chain matches the launched bits that equal its stuck value.
      stuck_a = 1;
      stuck_value_a = 1;
      start(1);
      #(CYCLES * period_ps);
      want = ones(sent_a);
      if (want == 0 || want >= COMPARES) begin
        $display("FAIL chain A's pattern leaves stuck at 1 with %0d good bits", want);
        failures++;
      end
      judge("chain A stuck at 1", want, COMPARES);
      stuck_a = 0;

      stuck_b = 1;
      stuck_value_b = 0;
      start(1);
      #(CYCLES * period_ps);
      want = zeros(sent_b);
      if (want == 0 || want >= COMPARES) begin
        $display("FAIL chain B's pattern leaves stuck at 0 with %0d good bits", want);
        failures++;
      end
      judge("chain B stuck at 0", COMPARES, want);
      stuck_b = 0;

      start(0);
      finish("dead clock", 0, 0);

      // A reset in the middle of the window must restart both counts.
      start(1);
      #(20 * period_ps);
      rst_n = 0;
      #(period_ps / 4);
      check("reset in the window: good_a", good_a, 0);
      check("reset in the window: good_b", good_b, 0);
      #(period_ps);
      @(negedge clk);
      #(low_ps / 2);
      rst_n = 1;
      finish("restart after a reset in the window", COMPARES, COMPARES);

      // A release on an edge may be seen by that edge or the next one, and either must give exact counts.
      foreach (edge_offsets[i]) begin
        start_at_edge(1, edge_offsets[i]);
        finish(edge_name(1, edge_offsets[i]), COMPARES, COMPARES);
        start_at_edge(0, edge_offsets[i]);
        finish(edge_name(0, edge_offsets[i]), COMPARES, COMPARES);
      end
    end

    failures += CASES - cases_run;
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // A case that hangs counts as failed, with every case that did not run.
  initial begin
    #(100 * 1000 * 1000);
    $display("FAIL the cases stopped after %0d of %0d", cases_run, CASES);
    $display("failures = %0d", failures + CASES - cases_run);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
