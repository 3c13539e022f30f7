// Reset test of fm_ctrl: no output bit unknown in reset or after it, with known and with unknown inputs.
`timescale 1ns / 1ps
module fm_ctrl_reset_tb;
  localparam int RESET_CLKS = 5;
  localparam int AFTER_CLKS = 20;
  localparam int W = 76;              // output bits of fm_ctrl

  logic clk = 1'b0, rst_n = 1'bx;
  always #25 clk = ~clk;   // 20 MHz

  // K: inputs known throughout; X: inputs unknown in reset, Q unknown throughout
  logic        start_k = 1'b0, scan_k = 1'b0, settled_k = 1'b1;
  logic [15:0] q_k = 16'h5a3c;
  logic        start_x = 1'bx, scan_x = 1'bx, settled_x = 1'bx;
  logic [15:0] q_x = 'x;

  logic [15:0] sel_k, dout_k, mask_k, sel_x, dout_x, mask_x;
  logic [16:0] tap_k, tap_x;
  logic [3:0]  row_k, row_x;
  logic rd_k, pre_n_k, stb_k, den_k, valid_k, busy_k, wait_k;
  logic rd_x, pre_n_x, stb_x, den_x, valid_x, busy_x, wait_x;

  fm_ctrl u_k (.clk, .rst_n, .start(start_k), .scan(scan_k), .settled(settled_k), .q(q_k), .sel(sel_k), .rd(rd_k),
               .pre_n(pre_n_k), .stb(stb_k), .den(den_k), .tap(tap_k), .dout(dout_k), .mask(mask_k), .row(row_k),
               .valid(valid_k), .busy(busy_k), .wait_o(wait_k));
  fm_ctrl u_x (.clk, .rst_n, .start(start_x), .scan(scan_x), .settled(settled_x), .q(q_x), .sel(sel_x), .rd(rd_x),
               .pre_n(pre_n_x), .stb(stb_x), .den(den_x), .tap(tap_x), .dout(dout_x), .mask(mask_x), .row(row_x),
               .valid(valid_x), .busy(busy_x), .wait_o(wait_x));

  wire [W-1:0] out_k = {sel_k, rd_k, pre_n_k, stb_k, den_k, tap_k, dout_k, mask_k, row_k, valid_k, busy_k, wait_k};
  wire [W-1:0] out_x = {sel_x, rd_x, pre_n_x, stb_x, den_x, tap_x, dout_x, mask_x, row_x, valid_x, busy_x, wait_x};

  // Output bits unknown at any checked instant
  logic [W-1:0] bad_k = '0, bad_x = '0;
  int instants = 0;
  task automatic sample();
    instants++;
    for (int i = 0; i < W; i++) begin
      if (out_k[i] === 1'bx || out_k[i] === 1'bz) bad_k[i] = 1'b1;
      if (out_x[i] === 1'bx || out_x[i] === 1'bz) bad_x[i] = 1'b1;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    // In reset: at once (asynchronous), then at both clock edges
    #1 sample();
    repeat (2 * RESET_CLKS) begin
      @(clk);
      #1 sample();
    end
    // Release at a falling edge; X's inputs become known with it, its Q stays unknown
    @(negedge clk);
    rst_n     = 1'b1;
    start_x   = 1'b0;
    scan_x    = 1'b0;
    settled_x = 1'b1;
    repeat (2 * AFTER_CLKS) begin
      @(clk);
      #1 sample();
    end
    $display("info: %0d instants; known inputs: %0d unknown output bits in or after reset", instants, $countones(bad_k));
    $display("info: unknown inputs in reset: %0d unknown output bits in or after reset", $countones(bad_x));
    if (bad_k != '0) $display("info: known inputs, unknown bits %b", bad_k);
    if (bad_x != '0) $display("info: unknown inputs, unknown bits %b", bad_x);
    $display("reset_unknowns = %0d", $countones(bad_k) + $countones(bad_x));
    $finish;
  end
endmodule
