// Fine DAC sweep of fm_array_model: weak fraction at margins of 1 to 8 mV, over drawn arrays or one given array.
`timescale 1ns / 1ps
module fm_model_sweep_tb;
  localparam real T = 50.0;          // 20 MHz clock
  localparam int  ROW_CLKS = 60;     // one row every 3 us
  localparam int  N = 16;
  localparam int  M_MAX = 8;

  real vdd = 0.0, vss = 0.0, vrp = 0.5, vrn = -0.5;
  logic en = 1'b1, rd = 1'b0, pre_n = 1'b0, stb = 1'b0, den = 1'b0;
  logic [15:0] sel = '0;
  logic [16:0] tap = 17'd1 << 8;
  logic [15:0] q;

  fm_array_model u_model (.*);

  int arrays, seed0;
  logic [15:0] bits [2 * M_MAX + 1][N];   // [8 + skew in mV][row]
  real weak_sum [1:M_MAX];
  real ones_sum;

  // One row on the clock grid: SEL and precharge at 0, RD and end of precharge at 4, STB at 6, all fall at 7
  task automatic read_row(input int r, output logic [15:0] b);
    sel   = 16'd1 << r;
    pre_n = 1'b0;
    #(4 * T);
    rd    = 1'b1;
    pre_n = 1'b1;
    #(2 * T);
    stb   = 1'b1;
    #(T);
    stb   = 1'b0;
    sel   = '0;
    rd    = 1'b0;
    pre_n = 1'b0;
    b     = q;
    #((ROW_CLKS - 7) * T);
  endtask

  // DAC on at tap 8 + m, then a wait past t_settle_ns on the clock grid
  task automatic set_skew(input int m);
    den = 1'b1;
    tap = 17'd1 << (8 + m);
    #((($rtoi(u_model.t_settle_ns / T)) + 2) * T);
  endtask

  initial begin
    int n_weak, n_ones;
    logic [15:0] b;
    string draws;
    bit given;
    if (!$value$plusargs("arrays=%d", arrays)) arrays = 64;
    if (!$value$plusargs("seed0=%d", seed0)) seed0 = 1;
    given = $value$plusargs("draws=%s", draws);
    if (given) arrays = 1;                      // the one array of the draws file
    if (arrays < 1) $fatal(1, "fm_model_sweep_tb: +arrays must be at least 1");
    wait (u_model.loaded);
    vdd = u_model.p_vdd;
    #(T);
    for (int m = 1; m <= M_MAX; m++) weak_sum[m] = 0.0;
    ones_sum = 0.0;
    for (int a = 0; a < arrays; a++) begin
      if (given) u_model.load_draws(draws);
      else u_model.draw(seed0 + a);
      for (int k = -M_MAX; k <= M_MAX; k++) begin
        set_skew(k);
        for (int r = 0; r < N; r++) begin
          read_row(r, b);
          if ($isunknown(b))
            $fatal(1, "fm_model_sweep_tb: array seed %0d, row %0d at %0d mV read %b", seed0 + a, r, k, b);
          bits[M_MAX + k][r] = b;
        end
      end
      // Weak at m: the bit at -m or +m differs from the bit at 0
      for (int m = 1; m <= M_MAX; m++) begin
        n_weak = 0;
        for (int r = 0; r < N; r++) n_weak += $countones((bits[M_MAX - m][r] ^ bits[M_MAX][r]) | (bits[M_MAX + m][r] ^ bits[M_MAX][r]));
        weak_sum[m] += 100.0 * n_weak / (N * N);
      end
      n_ones = 0;
      for (int r = 0; r < N; r++) n_ones += $countones(bits[M_MAX][r]);
      ones_sum += 100.0 * n_ones / (N * N);
    end
    den = 1'b0;
    tap = 17'd1 << 8;
    if (given) $display("info: one array, its cells' delvto from %s through the offset law", draws);
    else $display("info: %0d arrays, seeds %0d to %0d, parameters from the model's +params", arrays, seed0, seed0 + arrays - 1);
    for (int m = 1; m <= M_MAX; m++) $display("weak_pct_m%0d = %.2f", m, weak_sum[m] / arrays);
    $display("ones_pct = %.2f", ones_sum / arrays);
    $finish;
  end
endmodule
