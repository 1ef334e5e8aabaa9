// PRBS7 source and good-bit checker for the two SBL chains of pcg.
`timescale 1ps / 1ps

module pcg_bist #(
    parameter int LATENCY_A = 3,  // CLK rising edges from DIN_A launch to its DOUT_A sample
    parameter int LATENCY_B = 3,  // CLK falling edges from DIN_B launch to its DOUT_B sample
    parameter int COMPARES = 32   // compares in each chain
) (
    input  logic [3:0] in,   // {rst_n, dout_b, dout_a, clk}
    output logic [13:0] out  // {good_b[5:0], good_a[5:0], din_b, din_a}
);

  logic clk, dout_a, dout_b, rst_n;
  assign {rst_n, dout_b, dout_a, clk} = in;

  logic din_a, din_b;
  logic [5:0] good_a, good_b;
  assign out = {good_b, good_a, din_b, din_a};

  // CHAIN A, CLK RISING
  logic [6:0] prbs_a;
  logic [LATENCY_A-2:0] sent_a;  // bits launched two or more edges ago
  logic [5:0] fill_a, done_a;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_a <= 7'h7f;
      sent_a <= '0;
      fill_a <= '0;
      done_a <= '0;
      good_a <= '0;
    end else begin
      prbs_a <= {prbs_a[5:0], prbs_a[6] ^ prbs_a[5]};
      sent_a <= {sent_a[LATENCY_A-3:0], prbs_a[6]};
      if (fill_a < 6'(LATENCY_A)) begin
        fill_a <= fill_a + 6'd1;
      end else if (done_a < 6'(COMPARES)) begin
        done_a <= done_a + 6'd1;
        if (dout_a == sent_a[LATENCY_A-2]) good_a <= good_a + 6'd1;
      end
    end
  end

  assign din_a = prbs_a[6];

  // CHAIN B, CLK FALLING
  logic [6:0] prbs_b;
  logic [LATENCY_B-2:0] sent_b;  // bits launched two or more edges ago
  logic [5:0] fill_b, done_b;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_b <= 7'h55;
      sent_b <= '0;
      fill_b <= '0;
      done_b <= '0;
      good_b <= '0;
    end else begin
      prbs_b <= {prbs_b[5:0], prbs_b[6] ^ prbs_b[5]};
      sent_b <= {sent_b[LATENCY_B-3:0], prbs_b[6]};
      if (fill_b < 6'(LATENCY_B)) begin
        fill_b <= fill_b + 6'd1;
      end else if (done_b < 6'(COMPARES)) begin
        done_b <= done_b + 6'd1;
        if (dout_b == sent_b[LATENCY_B-2]) good_b <= good_b + 6'd1;
      end
    end
  end

  assign din_b = prbs_b[6];

endmodule
