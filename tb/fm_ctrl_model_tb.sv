// Self-checking bench of fm_ctrl around fm_array_model: read, scan, SETTLED stuck high, reset in a scan and its waits.
`timescale 1ns / 1ps
module fm_ctrl_model_tb;
  localparam int ROW_CLKS = 60;
  localparam int N_RD     = 4;
  localparam int STB_AT   = N_RD + 2;
  localparam int TAP_MID  = 8;
  localparam int SCAN_MV  = 5;
  localparam int N        = 16;
  localparam int READ_CLKS = N * ROW_CLKS;
  localparam int MAX_CLKS  = 200000;      // watchdog: the whole run

  logic clk = 1'b0, rst_n = 1'bx, start = 1'b0, scan = 1'b0, settled = 1'b1;
  logic [15:0] q, sel, dout, mask;
  logic [16:0] tap;
  logic [3:0]  row;
  logic rd, pre_n, stb, den, valid, busy, wait_o;
  real vdd = 0.0, vss = 0.0, vrp = 0.5, vrn = -0.5;
  logic en = 1'b1;

  always #25 clk = ~clk;   // 20 MHz

  fm_ctrl u_ctrl (.clk, .rst_n, .start, .scan, .settled, .q, .sel, .rd, .pre_n, .stb, .den, .tap,
                  .dout, .mask, .row, .valid, .busy, .wait_o);
  fm_array_model u_model (.vdd, .vss, .vrp, .vrn, .en, .sel, .rd, .pre_n, .stb, .den, .tap, .q);

  // Failures: every failed check counts; the first 40 are printed
  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // Bit predictions from the model's points: {may be 1, may be 0} at skew s
  int ambiguous = 0;
  function automatic logic [1:0] can(input int r, input int c, input real s);
    real d;
    d = u_model.read_point_mv(r, c);
    if (s - d < u_model.noise_mv && d - s < u_model.noise_mv) return 2'b11;
    if (u_model.one_below ? (s < d) : (s > d)) return 2'b10;
    return 2'b01;
  endfunction

  // Tester's SETTLED timer: low when WAIT rises, high settle_clks later
  int  settle_clks;
  bit  timer_on = 1'b1;
  int  timer = -1;
  logic wait_q = 1'b0;
  int  wait_rises = 0;
  always @(posedge clk) begin
    if (wait_o === 1'b1 && wait_q !== 1'b1) wait_rises++;
    if (timer_on) begin
      if (wait_o === 1'b1 && wait_q !== 1'b1) begin
        settled <= 1'b0;
        timer   <= settle_clks;
      end else if (timer > 0) timer <= timer - 1;
      else if (timer == 0) begin
        settled <= 1'b1;
        timer   <= -1;
      end
    end
    wait_q <= wait_o;
  end

  // Handshake on the pins: a wait is answered when SETTLED rises after a low seen since WAIT rose.
  // RST_N moves DEN and TAP, so it too needs an answered wait before the next row.
  bit settled_low_seen = 1'b0, answered = 1'b0;
  always @(posedge wait_o) begin
    answered = 1'b0;
    settled_low_seen = settled === 1'b0;
  end
  always @(negedge settled) if (wait_o === 1'b1) settled_low_seen = 1'b1;
  always @(posedge settled) if (wait_o === 1'b1 && settled_low_seen) answered = 1'b1;
  always @(negedge rst_n) answered = 1'b0;

  // Every strobe: after an answered wait, and on dividers settled since the last DEN or TAP move
  always @(posedge stb) begin
    check(answered, "a row strobed before SETTLED answered the last wait");
    check($realtime - u_model.t_move >= u_model.t_settle_ns,
          $sformatf("a row strobed %0.0f ns after a DEN or TAP move", $realtime - u_model.t_move));
  end

  // Read being checked
  bit  scanning = 1'b0;
  int  rises = 0;          // SEL rises since START
  int  valids = 0;         // VALIDs since START
  int  next_valid_row = 0;

  // Expected DEN and TAP of the pass that SEL rise n belongs to
  function automatic logic [17:0] pass_den_tap(input int n);
    if (!scanning) return {1'b0, 17'd1 << TAP_MID};
    return {1'b1, 17'd1 << (TAP_MID + SCAN_MV * (n / N - 1))};
  endfunction

  // Timing monitor, at each falling clock edge (outputs move on the rising one)
  int  k = -1;             // clocks since SEL rose
  int  cur_row = -1;
  longint clk_n = 0, last_rise = 0;
  logic [15:0] sel_q = '0;
  logic [16:0] tap_q;
  logic den_q;
  always @(negedge clk) begin
    clk_n++;
    if (rst_n !== 1'b1) begin
      k = -1;
      sel_q = '0;
    end else begin
      if (sel !== '0 && sel_q === '0) begin
        check($onehot(sel), $sformatf("SEL %b not one-hot", sel));
        cur_row = -1;
        for (int i = 0; i < N; i++) if (sel[i] === 1'b1) cur_row = i;
        check(cur_row == rises % N, $sformatf("SEL rise %0d selects row %0d", rises, cur_row));
        check(wait_o === 1'b0, "a row selected while WAIT is high");
        check(answered, "a row selected before SETTLED answered the last wait");
        check({den, tap} === pass_den_tap(rises),
              $sformatf("SEL rise %0d: DEN %b TAP %b, not the pass's", rises, den, tap));
        if (rises % N != 0)
          check(clk_n - last_rise == ROW_CLKS, $sformatf("row %0d began %0d clocks after the last", cur_row,
                clk_n - last_rise));
        last_rise = clk_n;
        rises++;
        k = 0;
      end else if (k >= 0) k++;
      // SEL and precharge at 0, RD and end of precharge at N_RD, STB at N_RD+2, SEL RD STB fall at N_RD+3,
      // precharge again at N_RD+4
      if (k >= 0 && k <= STB_AT) begin
        check(sel === 16'd1 << cur_row, $sformatf("row %0d clock %0d: SEL %b", cur_row, k, sel));
        check(rd === (k >= N_RD) && pre_n === (k >= N_RD),
              $sformatf("row %0d clock %0d: RD %b PRE_N %b", cur_row, k, rd, pre_n));
        check(stb === (k == STB_AT), $sformatf("row %0d clock %0d: STB %b", cur_row, k, stb));
      end else if (k == STB_AT + 1) begin
        check(sel === '0 && rd === 1'b0 && pre_n === 1'b1 && stb === 1'b0,
              $sformatf("row %0d clock %0d: SEL %b RD %b PRE_N %b STB %b", cur_row, k, sel, rd, pre_n, stb));
      end else begin
        check(sel === '0 && rd === 1'b0 && pre_n === 1'b0 && stb === 1'b0,
              $sformatf("no row: SEL %b RD %b PRE_N %b STB %b", sel, rd, pre_n, stb));
      end
      if (sel !== '0 && sel_q !== '0)
        check(tap === tap_q && den === den_q, "TAP or DEN moved with a row selected");
      check(!$isunknown(tap) && $onehot(tap) && den !== 1'bx, $sformatf("TAP %b DEN %b", tap, den));
      // Icarus 13 gives $isunknown of a concatenation as 1: XOR reduction instead
      check((^{busy, wait_o, valid}) !== 1'bx, $sformatf("BUSY %b WAIT %b VALID %b", busy, wait_o, valid));
      if (valid === 1'b1) check_valid();
      sel_q = sel;
    end
    tap_q = tap;
    den_q = den;
  end

  // A VALID row: DOUT and MASK against the model's points
  task automatic check_valid();
    logic [1:0] cm, c0, cp;
    bit ok, amb;
    int r;
    valids++;
    r = row;
    check(!$isunknown(row) && r == next_valid_row, $sformatf("VALID for row %0d, expected %0d", r, next_valid_row));
    check(k == STB_AT + 2, $sformatf("VALID %0d clocks after SEL", k));
    check(!scanning || rises > 2 * N, "VALID before the scan's +5 mV pass");
    next_valid_row++;
    if ($isunknown(row)) return;
    for (int c = 0; c < N; c++) begin
      c0 = can(r, c, 0.0);
      if (!scanning) begin
        amb = c0 == 2'b11;
        ok = (dout[c] === 1'b1 && c0[1]) || (dout[c] === 1'b0 && c0[0]);
        ok = ok && mask[c] === 1'b0;
      end else begin
        cm = can(r, c, -SCAN_MV * u_model.step_mv);
        cp = can(r, c, SCAN_MV * u_model.step_mv);
        amb = c0 == 2'b11 || cm == 2'b11 || cp == 2'b11;
        ok = 1'b0;
        for (int b0 = 0; b0 < 2; b0++)
          for (int bm = 0; bm < 2; bm++)
            for (int bp = 0; bp < 2; bp++)
              if (c0[b0] && cm[bm] && cp[bp] && dout[c] === 1'(b0) && mask[c] === 1'(bm != b0 || bp != b0))
                ok = 1'b1;
      end
      if (amb) ambiguous++;
      check(ok, $sformatf("%s row %0d col %0d: DOUT %b MASK %b, point %.3f mV", scanning ? "scan" : "read",
            r, c, dout[c], mask[c], u_model.read_point_mv(r, c)));
    end
  endtask

  // START for one clock; BUSY must follow
  task automatic pulse_start(input bit s);
    scanning = s;
    rises = 0;
    valids = 0;
    next_valid_row = 0;
    @(negedge clk);
    start = 1'b1;
    scan  = s;
    @(negedge clk);
    start = 1'b0;
    scan  = 1'b0;
    check(busy === 1'b1, "BUSY did not rise after START");
  endtask

  // Bounded wait for BUSY low
  task automatic wait_idle(input int max_clks, input string what);
    int n;
    n = 0;
    while (busy !== 1'b0 && n < max_clks) begin
      @(negedge clk);
      n++;
    end
    check(busy === 1'b0, $sformatf("%s: BUSY still high after %0d clocks", what, max_clks));
  endtask

  // A whole read or scan, checked
  int reads_done = 0, scans_done = 0;
  function automatic int read_clks(input bit s);
    return s ? 3 * READ_CLKS + 4 * (settle_clks + 20) + 100 : READ_CLKS + 20;
  endfunction

  // extra: clocks of a wait already running (the one after reset)
  task automatic run_read(input bit s, input string what, input int extra = 0);
    int w0;
    w0 = wait_rises;
    pulse_start(s);
    wait_idle(read_clks(s) + extra, what);
    check(valids == N, $sformatf("%s: %0d VALID rows, expected 16", what, valids));
    check(rises == (s ? 3 * N : N), $sformatf("%s: %0d rows read, expected %0d", what, rises, s ? 3 * N : N));
    check(wait_rises - w0 == (s ? 4 : 0), $sformatf("%s: WAIT rose %0d times", what, wait_rises - w0));
    check(den === 1'b0 && tap === 17'd1 << TAP_MID && wait_o === 1'b0,
          $sformatf("%s: DEN %b TAP %b WAIT %b at the end", what, den, tap, wait_o));
    if (s) scans_done++;
    else reads_done++;
    $display("info: %s done at %0.0f ns, %0d failures so far", what, $realtime, failures);
  endtask

  // Controller outputs at their reset values, or in the wait after reset (WAIT and BUSY high)
  task automatic check_reset_values(input string what, input bit waiting = 1'b0);
    check(sel === '0 && rd === 1'b0 && pre_n === 1'b0 && stb === 1'b0 && den === 1'b0 &&
          tap === 17'd1 << TAP_MID && valid === 1'b0 && busy === waiting && wait_o === waiting,
          $sformatf("%s: SEL %b RD %b PRE_N %b STB %b DEN %b TAP %b VALID %b BUSY %b WAIT %b", what, sel, rd,
                    pre_n, stb, den, tap, valid, busy, wait_o));
  endtask

  // Reset release at a falling edge; WAIT must rise on the first clock
  task automatic release_reset(input string what);
    int w0;
    w0 = wait_rises;
    rst_n = 1'b1;
    @(negedge clk);
    check_reset_values($sformatf("%s, first clock after reset", what), 1'b1);
    @(posedge clk);
    #1 check(wait_rises - w0 == 1, $sformatf("%s: WAIT rose %0d times after reset", what, wait_rises - w0));
  endtask

  // Bounded wait for a count of WAIT rises since w0
  task automatic wait_for_wait(input int w0, input int w, input string what);
    int n;
    n = 0;
    while (wait_rises - w0 < w && n < read_clks(1'b1)) begin
      @(negedge clk);
      n++;
    end
    check(wait_rises - w0 == w, $sformatf("%s: WAIT rose %0d times, expected %0d", what, wait_rises - w0, w));
  endtask

  // G: RST_N inside wait w of a scan (1 to 3: before the -5, 0 and +5 mV passes; 4: back to the middle), with
  // SETTLED high (the timer has just answered, the controller has not yet seen it) or low (halfway through the
  // timer); then START 200 ns after RST_N rises, for 100 ns, as the whole-macro benches give it: a read or a scan
  task automatic reset_in_wait(input int w, input bit high, input bit s);
    string what, level, kind;
    int w0, n;
    level = high ? "high" : "low";
    kind = s ? "scan" : "read";
    what = $sformatf("reset in scan wait %0d, SETTLED %s, then a %s", w, level, kind);
    w0 = wait_rises;
    pulse_start(1'b1);
    wait_for_wait(w0, w, what);
    if (high) begin
      n = 0;
      while (settled !== 1'b1 && n < settle_clks + 10) begin
        @(negedge clk);
        n++;
      end
    end else
      repeat (settle_clks / 2) @(negedge clk);
    check(wait_o === 1'b1 && settled === high, $sformatf("%s: WAIT %b SETTLED %b at the reset", what, wait_o, settled));
    check(rises == (w - 1) * N, $sformatf("%s: %0d rows read before the reset", what, rises));
    rst_n = 1'b0;
    #1 check_reset_values($sformatf("%s, at once", what));
    repeat (3) @(negedge clk);
    check_reset_values($sformatf("%s, in reset", what));
    scanning = s;
    rises = 0;
    valids = 0;
    next_valid_row = 0;
    w0 = wait_rises;
    release_reset(what);
    repeat (3) @(negedge clk);
    start = 1'b1;
    scan  = s;
    repeat (2) @(negedge clk);
    start = 1'b0;
    scan  = 1'b0;
    check(rises == 0 && wait_o === 1'b1 && busy === 1'b1,
          $sformatf("%s: %0d rows, WAIT %b, BUSY %b at the end of START", what, rises, wait_o, busy));
    wait_idle(read_clks(s) + settle_clks + 20, what);
    check(valids == N && rises == (s ? 3 * N : N),
          $sformatf("%s: %0d VALID rows, %0d rows read", what, valids, rises));
    check(wait_rises - w0 == (s ? 5 : 1), $sformatf("%s: WAIT rose %0d times", what, wait_rises - w0));
    check(den === 1'b0 && tap === 17'd1 << TAP_MID && wait_o === 1'b0,
          $sformatf("%s: DEN %b TAP %b WAIT %b at the end", what, den, tap, wait_o));
    if (valids == N) begin
      if (s) scans_done++;
      else reads_done++;
    end
    $display("info: %s: done at %0.0f ns, %0d failures so far", what, $realtime, failures);
  endtask

  // Watchdog: a hang is a failure, never silence
  initial begin
    repeat (MAX_CLKS) @(posedge clk);
    check(1'b0, $sformatf("watchdog: the bench ran %0d clocks", MAX_CLKS));
    finish();
  end

  task automatic finish();
    $display("info: %0d checks, %0d reads and %0d scans checked, %0d bits near a decision point accepted either way",
             checks, reads_done, scans_done, ambiguous);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    wait (u_model.loaded);
    vdd = u_model.p_vdd;
    settle_clks = $rtoi(u_model.t_settle_ns / 50.0) + 2;
    #1 rst_n = 1'b0;
    repeat (5) @(negedge clk);
    check_reset_values("in reset");
    release_reset("power-up");
    wait_idle(settle_clks + 20, "the wait after power-up");
    check(rises == 0, $sformatf("power-up: %0d rows read with no START", rises));
    repeat (5) @(negedge clk);

    // A: normal read of 16 rows
    run_read(1'b0, "normal read");

    // B: margin scan, the bench as the tester's timer
    run_read(1'b1, "scan");

    // C: SETTLED held high: the controller must not read
    timer_on = 1'b0;
    settled  = 1'b1;
    pulse_start(1'b1);
    repeat (3 * READ_CLKS) @(negedge clk);
    check(rises == 0, $sformatf("SETTLED stuck high: %0d rows read", rises));
    check(wait_o === 1'b1 && busy === 1'b1, "SETTLED stuck high: WAIT and BUSY not both high");
    // then SETTLED falls and rises: the scan goes on
    settled = 1'b0;
    repeat (settle_clks) @(negedge clk);
    settled = 1'b1;
    timer_on = 1'b1;
    wait_idle(3 * READ_CLKS + 4 * (settle_clks + 20) + 100, "scan after SETTLED stuck high");
    check(valids == N && rises == 3 * N, $sformatf("scan after SETTLED stuck high: %0d VALID, %0d rows", valids, rises));
    if (valids == N) scans_done++;
    $display("info: SETTLED stuck high, then a late handshake: done at %0.0f ns, %0d failures so far",
             $realtime, failures);

    // D: RST_N low inside a scan (pass 0 mV, row 5), then a clean read and a clean scan
    pulse_start(1'b1);
    begin
      int n;
      n = 0;
      while (rises < N + 6 && n < 2 * READ_CLKS + 2 * (settle_clks + 20)) begin
        @(negedge clk);
        n++;
      end
      check(rises == N + 6, $sformatf("reset case: scan reached %0d rows", rises));
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    #1 check_reset_values("reset inside a scan, at once");
    repeat (3) @(negedge clk);
    check_reset_values("reset inside a scan");
    scanning = 1'b0;
    release_reset("reset inside a scan");
    // The reset dropped DEN: its wait runs, and a START given in it is served after it
    run_read(1'b0, "normal read after reset", settle_clks + 20);
    run_read(1'b1, "scan after reset");

    // F: START of a read in the scan's 0 mV wait: kept, served once the scan is done, BUSY high throughout
    begin
      int w0, n;
      w0 = wait_rises;
      pulse_start(1'b1);
      wait_for_wait(w0, 2, "START in a wait");
      repeat (5) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      n = 0;
      while (valids < N && n < read_clks(1'b1)) begin
        @(negedge clk);
        n++;
      end
      check(valids == N && rises == 3 * N, $sformatf("START in a wait: the scan gave %0d VALID, %0d rows", valids,
            rises));
      scans_done++;
      scanning = 1'b0;
      rises = 0;
      valids = 0;
      next_valid_row = 0;
      wait_idle(read_clks(1'b0) + settle_clks + 40, "START in a wait");
      check(valids == N && rises == N, $sformatf("START in a wait: the read gave %0d VALID, %0d rows", valids, rises));
      check(wait_rises - w0 == 4, $sformatf("START in a wait: WAIT rose %0d times", wait_rises - w0));
      if (valids == N) reads_done++;
      $display("info: START in a scan's wait, served after it: done at %0.0f ns, %0d failures so far", $realtime,
               failures);
    end

    // G: RST_N inside each of the scan's four waits, SETTLED high and low
    for (int w = 1; w <= 4; w++) begin
      reset_in_wait(w, 1'b1, w % 2 == 0);
      reset_in_wait(w, 1'b0, w % 2 == 1);
    end

    // E: START of a scan on the first clock after RST_N, SETTLED high and no timer: no row until SETTLED
    // is seen low (a synchroniser that resets low would take its reset value for a low)
    timer_on = 1'b0;
    settled  = 1'b1;
    rst_n    = 1'b0;
    repeat (2) @(negedge clk);
    scanning = 1'b1;
    rises = 0;
    valids = 0;
    next_valid_row = 0;
    start = 1'b1;
    scan  = 1'b1;
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b0;
    scan  = 1'b0;
    repeat (READ_CLKS) @(negedge clk);
    check(rises == 0, $sformatf("START at reset release, SETTLED high: %0d rows read with no handshake", rises));
    settled = 1'b0;
    repeat (settle_clks) @(negedge clk);
    settled = 1'b1;
    timer_on = 1'b1;
    wait_idle(3 * READ_CLKS + 4 * (settle_clks + 20) + 100, "scan started at reset release");
    check(valids == N && rises == 3 * N, $sformatf("scan started at reset release: %0d VALID, %0d rows", valids,
          rises));
    if (valids == N) scans_done++;

    finish();
  end
endmodule
