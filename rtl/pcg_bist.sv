// PRBS7 source and good-bit checker for the two SBL chains of pcg.
`timescale 1ps / 1ps

module pcg_bist #(
    parameter int LATENCY_A = 4,  // CLK rising edges from a bit's turn in prbs_a to its DOUT_A sample
    parameter int LATENCY_B = 4,  // CLK falling edges from a bit's turn in prbs_b to its DOUT_B sample
    parameter int COMPARES = 32   // compares in each chain
) (
    input  logic [3:0] in,   // {rst_n, dout_b, dout_a, clk}
    output logic [13:0] out  // {good_b[5:0], good_a[5:0], din_b, din_a}
);

  logic clk, dout_a, dout_b, rst_n;
  assign {rst_n, dout_b, dout_a, clk} = in;

  // RESET SYNCHRONISERS
  logic [1:0] sync_a, sync_b;
  logic rst_a_n, rst_b_n;  // each chain's reset, released two of its own edges after rst_n

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_a <= '0;
    else sync_a <= {sync_a[0], 1'b1};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sync_b <= '0;
    else sync_b <= {sync_b[0], 1'b1};
  end

  assign rst_a_n = sync_a[1];
  assign rst_b_n = sync_b[1];

  logic din_a, din_b;
  logic [5:0] good_a, good_b;
  assign out = {good_b, good_a, din_b, din_a};

  // DOUT changes half a period before its sample edge, so it is only registered there. It is compared one
  // edge later and counted another edge later, and each count settles two edges after its last compare.

  // CHAIN A, CLK RISING
  logic [6:0] prbs_a;
  logic [LATENCY_A-2:0] sent_a;  // top bits of prbs_a from two or more edges ago
  logic [5:0] fill_a, done_a;
  logic filled_a;              // the first LATENCY_A edges have passed
  logic sample_a, expected_a;  // DOUT_A and its bit, taken at the sample edge
  logic compare_a, hit_a;      // that sample is a compare, and it matched

  always_ff @(posedge clk or negedge rst_a_n) begin
    if (!rst_a_n) begin
      prbs_a <= 7'h7f;
      sent_a <= '0;
      fill_a <= '0;
      filled_a <= 1'b0;
      done_a <= '0;
      sample_a <= 1'b0;
      expected_a <= 1'b0;
      compare_a <= 1'b0;
      hit_a <= 1'b0;
      good_a <= '0;
    end else begin
      prbs_a <= {prbs_a[5:0], prbs_a[6] ^ prbs_a[5]};
      sent_a <= {sent_a[LATENCY_A-3:0], prbs_a[6]};
      compare_a <= 1'b0;
      if (!filled_a) begin
        fill_a <= fill_a + 6'd1;
        filled_a <= fill_a == 6'(LATENCY_A - 1);
      end else if (done_a < 6'(COMPARES)) begin
        done_a <= done_a + 6'd1;
        compare_a <= 1'b1;
      end

      sample_a <= dout_a;
      expected_a <= sent_a[LATENCY_A-2];
      hit_a <= compare_a && sample_a == expected_a;
      if (hit_a) good_a <= good_a + 6'd1;
    end
  end

  // CHAIN B, CLK FALLING
  logic [6:0] prbs_b;
  logic [LATENCY_B-2:0] sent_b;  // top bits of prbs_b from two or more edges ago
  logic [5:0] fill_b, done_b;
  logic filled_b;              // the first LATENCY_B edges have passed
  logic sample_b, expected_b;  // DOUT_B and its bit, taken at the sample edge
  logic compare_b, hit_b;      // that sample is a compare, and it matched

  always_ff @(negedge clk or negedge rst_b_n) begin
    if (!rst_b_n) begin
      prbs_b <= 7'h55;
      sent_b <= '0;
      fill_b <= '0;
      filled_b <= 1'b0;
      done_b <= '0;
      sample_b <= 1'b0;
      expected_b <= 1'b0;
      compare_b <= 1'b0;
      hit_b <= 1'b0;
      good_b <= '0;
    end else begin
      prbs_b <= {prbs_b[5:0], prbs_b[6] ^ prbs_b[5]};
      sent_b <= {sent_b[LATENCY_B-3:0], prbs_b[6]};
      compare_b <= 1'b0;
      if (!filled_b) begin
        fill_b <= fill_b + 6'd1;
        filled_b <= fill_b == 6'(LATENCY_B - 1);
      end else if (done_b < 6'(COMPARES)) begin
        done_b <= done_b + 6'd1;
        compare_b <= 1'b1;
      end

      sample_b <= dout_b;
      expected_b <= sent_b[LATENCY_B-2];
      hit_b <= compare_b && sample_b == expected_b;
      if (hit_b) good_b <= good_b + 6'd1;
    end
  end

  // LAUNCH
  // Each bit is launched as its conversion buffer's phase rises, which closes that buffer's window, so DIN
  // has a whole period, less the clock buffer's and the clock tree's delay, to settle for the next window.
  // Chain A's buffer evaluates on PC_B, which rises as CLK falls, and chain B's on PC.
  always_ff @(negedge clk or negedge rst_a_n) begin
    if (!rst_a_n) din_a <= 1'b0;
    else din_a <= prbs_a[6];
  end

  always_ff @(posedge clk or negedge rst_b_n) begin
    if (!rst_b_n) din_b <= 1'b0;
    else din_b <= prbs_b[6];
  end

endmodule
