// Self-checking bench of fm_ctrl: read, scan and the SETTLED handshake (STUCK_HIGH ties SETTLED high).
`timescale 1ns / 1ps
module fm_ctrl_handshake_tb;
  logic clk = 0, rst_n = 0, start = 0, scan = 0, settled = 0;
  logic [15:0] q;
  logic [15:0] sel, dout, mask;
  logic rd, pre_n, stb, den, valid, busy, wait_o;
  logic [16:0] tap;
  logic [3:0] row;
  int passed = 0, failed = 0;

  fm_ctrl dut (.*);
  always #25 clk = ~clk;   // 20 MHz

  // Behavioural cells: cell (r, c) has offset off[r][c] in mV; it reads 1 when offset + skew > 0.
  int off [16][16];
  int skew_at_stb;
  function automatic int tap_mv(input logic [16:0] t);
    for (int i = 0; i < 17; i++) if (t[i]) return (den ? i - 8 : 0);
    return 99;
  endfunction
  logic [15:0] latch = 16'h0;
  int sel_row;
  always @(posedge stb) begin
    sel_row = -1;
    for (int i = 0; i < 16; i++) if (sel[i]) sel_row = i;
    skew_at_stb = tap_mv(tap);
    for (int c = 0; c < 16; c++) latch[c] = (sel_row >= 0) && (off[sel_row][c] + skew_at_stb > 0);
  end
  assign q = latch;

`ifdef STUCK_HIGH
  initial settled = 1'b1;   // the timer flag stays high from the start
`else
  // Tester's timer: SETTLED rises 2 us after WAIT, falls with WAIT.
  always @(posedge wait_o) begin #2000; if (wait_o) settled = 1; end
  always @(negedge wait_o) settled = 0;
`endif

  // Checks: a row is selected only while WAIT is low; TAP and DEN change only with no row selected.
  logic [16:0] tap_q; logic den_q; int selects = 0;
  always @(posedge clk) begin
    if (sel != 0 && wait_o) begin failed++; $display("FAIL: row selected during WAIT at %t", $time); end
    if ((tap !== tap_q || den !== den_q) && sel != 0) begin failed++; $display("FAIL: TAP/DEN moved with a row selected at %t", $time); end
    if (sel != 0 && !$onehot(sel)) begin failed++; $display("FAIL: SEL not one-hot at %t", $time); end
    if (sel != 0) selects++;
    tap_q <= tap; den_q <= den;
  end

  logic [15:0] got_dout [16], got_mask [16];
  int nvalid;
  always @(posedge clk) if (valid) begin got_dout[row] = dout; got_mask[row] = mask; nvalid++; end

  task automatic check(input string what, input logic ok);
    if (ok) passed++; else begin failed++; $display("FAIL: %s", what); end
  endtask

  initial begin
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) off[r][c] = ((r * 7 + c * 13) % 23) - 11;
    #100 rst_n = 1;
`ifdef STUCK_HIGH
    @(negedge clk) begin start = 1; scan = 1; end
    @(negedge clk) start = 0;
    #2000000;
    check("a SETTLED stuck high never starts a read", selects == 0);
    check("WAIT stays high", wait_o === 1'b1);
`else
    // Normal read: DEN low, middle tap; bits are offset > 0.
    nvalid = 0;
    @(negedge clk) begin start = 1; scan = 0; end
    @(negedge clk) start = 0;
    wait (busy == 0);
    check("16 rows valid in a read", nvalid == 16);
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++)
      check($sformatf("read bit %0d,%0d", r, c), got_dout[r][c] === (off[r][c] > 0));
    // Scan: DOUT is the 0 mV bit, MASK marks offsets within (-5, 5] mV of flipping.
    nvalid = 0;
    @(negedge clk) begin start = 1; scan = 1; end
    @(negedge clk) start = 0;
    wait (busy == 0);
    check("16 rows valid in a scan", nvalid == 16);
    for (int r = 0; r < 16; r++) for (int c = 0; c < 16; c++) begin
      check($sformatf("scan bit %0d,%0d", r, c), got_dout[r][c] === (off[r][c] > 0));
      check($sformatf("mask bit %0d,%0d", r, c),
            got_mask[r][c] === (((off[r][c] - 5 > 0) != (off[r][c] > 0)) || ((off[r][c] + 5 > 0) != (off[r][c] > 0))));
    end
    check("DEN low and middle tap after the scan", den === 1'b0 && tap === 17'd1 << 8);
`endif
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
