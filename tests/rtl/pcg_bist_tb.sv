// Self-check of pcg_bist with ideal chains of the design latency, one chain stuck and a dead clock.
`timescale 1ps / 1ps

module pcg_bist_tb;
  localparam int HALF = 833;

  logic clk = 0, rst_n = 0, stuck_b = 0;
  logic [13:0] out;
  logic [2:0] pipe_a, pipe_b;
  logic dout_a, dout_b;
  logic inject = 0, flip_a = 0;
  int cycle = 0;
  int failures = 0;

  pcg_bist dut (.in({rst_n, dout_b, dout_a, clk}), .out(out));

  // CHAINS OF THREE CYCLES
  // Chain A is captured half a period after a falling edge and read at the next rising one, as the SAFF does.
  always @(negedge clk) pipe_a <= {pipe_a[1:0], out[0]};
  always @(posedge clk) pipe_b <= {pipe_b[1:0], out[1]};
  assign dout_a = pipe_a[2] ^ flip_a;

  // ONE WRONG BIT
  // Chain A's output is inverted for exactly one sample, at the twentieth rising edge after reset.
  always @(posedge clk or negedge rst_n) cycle <= rst_n ? cycle + 1 : 0;
  always @(negedge clk) flip_a <= inject && cycle == 19;
  assign dout_b = stuck_b ? 1'b0 : pipe_b[2];

  task automatic run(input int cycles, input int want_a, input int want_b, input string what);
    rst_n = 0;
    #(3 * HALF);
    rst_n = 1;
    repeat (cycles) begin
      #HALF clk = 1;
      #HALF clk = 0;
    end
    // A want_b of -1 asks for fewer than every compare of chain B.
    if (out[7:2] != 6'(want_a) || (want_b < 0 ? out[13:8] >= 6'd32 : out[13:8] != 6'(want_b))) begin
      $display("FAIL %s: good_a %0d good_b %0d", what, out[7:2], out[13:8]);
      failures++;
    end
  endtask

  initial begin
    run(60, 32, 32, "clean");
    inject = 1;
    run(60, 31, 32, "one wrong bit");
    inject = 0;
    stuck_b = 1;
    run(60, 32, -1, "stuck");
    stuck_b = 0;
    run(0, 0, 0, "dead clock");
    $display("%0d failures", failures);
    $finish;
  end
endmodule
