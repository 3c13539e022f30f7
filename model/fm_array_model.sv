// Real-number model of fm_macro: the 16 x 16 array, the skew DAC and the column latches.
`timescale 1ns / 1ps
module fm_array_model (
    input  real         vdd,        // supply against vss; must be the parameter file's vdd
    input  real         vss,
    input  real         vrp,        // DAC reference pair
    input  real         vrn,
    input  logic        en,
    input  logic [15:0] sel,
    input  logic        rd,
    input  logic        pre_n,
    input  logic        stb,
    input  logic        den,
    input  logic [16:0] tap,        // one-hot; tap[8] is VSS
    output logic [15:0] q
);
  localparam int N = 16;
  localparam int TAP_MID = 8;
  localparam int N_KEYS = 17;

  // Parameter file: +params=FILE, lines "key value"
  real   mean_mv, sigma_mv, point_mv, tc_mv_per_c, vc_mv_per_v, kick_mv, noise_mv, step_mv;
  real   t_settle_ns, p_vdd, p_temp;
  // Offset law: d = law_c0 + sum of law_k x delvto of Mk (mV at SK per mV)
  real   law_c0_mv, law_k [4];
  int    one_below;
  int    seed;
  bit    loaded = 1'b0;

  // Decision point at enrollment (1.8 V, 27 C), kick excluded
  real d_mv [N][N];

  // Random state: splitmix64, one stream for the array and one for the read noise
  localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;
  logic [63:0] rng_array, rng_noise;

  function automatic logic [63:0] mix64(input logic [63:0] x);
    x = (x ^ (x >> 30)) * 64'hBF58476D1CE4E5B9;
    x = (x ^ (x >> 27)) * 64'h94D049BB133111EB;
    return x ^ (x >> 31);
  endfunction

  // Uniform on (0, 1] from the array stream
  function automatic real uniform();
    rng_array = rng_array + GOLDEN;
    return (real'(mix64(rng_array) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Standard normal: Box-Muller, cosine branch
  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // Fair coin from the noise stream
  function automatic logic coin();
    rng_noise = rng_noise + GOLDEN;
    return mix64(rng_noise) >> 63;
  endfunction

  // d = point + mean + sigma g(r, c)
  task automatic draw(input int array_seed);
    seed      = array_seed;
    rng_array = mix64(64'(array_seed));
    rng_noise = mix64(~64'(array_seed));
    for (int r = 0; r < N; r++)
      for (int c = 0; c < N; c++)
        d_mv[r][c] = point_mv + mean_mv + sigma_mv * gauss();
  endtask

  // The seed's own array: each cell's M1-M4 delvto from +draws=FILE, lines "row col m1 m2 m3 m4" in mV,
  // through the offset law
  task automatic load_draws(input string file);
    string line;
    int    fd, n, r, c, lineno, count;
    real   v [4];
    bit    seen [N][N];
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "fm_array_model: cannot open draws file %s", file);
    foreach (seen[i, j]) seen[i][j] = 1'b0;
    lineno = 0;
    count = 0;
    while (1) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%d %d %f %f %f %f", r, c, v[0], v[1], v[2], v[3]);
      if (n != 6) $fatal(1, "fm_array_model: %s line %0d not parsed as 'row col m1 m2 m3 m4'", file, lineno);
      if (r < 0 || r >= N || c < 0 || c >= N) $fatal(1, "fm_array_model: %s line %0d: no cell %0d,%0d", file, lineno, r, c);
      if (seen[r][c]) $fatal(1, "fm_array_model: %s line %0d: cell %0d,%0d given twice", file, lineno, r, c);
      seen[r][c] = 1'b1;
      count++;
      d_mv[r][c] = law_c0_mv;
      for (int k = 0; k < 4; k++) d_mv[r][c] += law_k[k] * v[k];
    end
    $fclose(fd);
    if (count != N * N) $fatal(1, "fm_array_model: %s gives %0d cells, expected %0d", file, count, N * N);
    seed      = 0;                            // a given array has no model seed
    rng_noise = mix64(~64'(0));
  endtask

  // Decision point at a read: condition shift and the row's power-up kick
  function automatic real read_point_mv(input int r, input int c);
    return d_mv[r][c] + tc_mv_per_c * (p_temp - 27.0) + vc_mv_per_v * (p_vdd - 1.8) + kick_mv;
  endfunction

  // Enrollment point as a read sees it (1.8 V, 27 C, kick included)
  function automatic real enroll_point_mv(input int r, input int c);
    return d_mv[r][c] + kick_mv;
  endfunction

  task automatic read_params();
    string file, line, key, extra;
    string names [N_KEYS] = '{"mean_mv", "sigma_mv", "point_mv", "tc_mv_per_c", "vc_mv_per_v", "kick_mv",
                              "noise_mv", "step_mv", "one_below", "t_settle_ns", "vdd", "temp",
                              "law_c0_mv", "law_m1", "law_m2", "law_m3", "law_m4"};
    real   vals [N_KEYS];
    bit    seen [N_KEYS];
    int    fd, n, i, k, lineno;
    real   v;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "fm_array_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "fm_array_model: cannot open parameter file %s", file);
    foreach (seen[j]) seen[j] = 1'b0;
    lineno = 0;
    while (1) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      lineno++;
      for (i = 0; i < line.len(); i++) if (line[i] == "#" || line[i] == "\n" || line[i] == 8'h0d) break;
      if (i == 0) line = "";
      else line = line.substr(0, i - 1);
      key = "";
      extra = "";
      n = $sscanf(line, "%s %f %s", key, v, extra);
      if (n <= 0) continue;                   // blank or comment
      if (n != 2) $fatal(1, "fm_array_model: %s line %0d not parsed as 'key value': %s", file, lineno, line);
      for (k = 0; k < N_KEYS; k++) if (names[k] == key) break;
      if (k == N_KEYS) $fatal(1, "fm_array_model: %s line %0d: unknown key %s", file, lineno, key);
      if (seen[k]) $fatal(1, "fm_array_model: %s line %0d: key %s given twice", file, lineno, key);
      seen[k] = 1'b1;
      vals[k] = v;
    end
    $fclose(fd);
    for (k = 0; k < N_KEYS; k++)
      if (!seen[k]) $fatal(1, "fm_array_model: %s: missing key %s", file, names[k]);
    mean_mv     = vals[0];
    sigma_mv    = vals[1];
    point_mv    = vals[2];
    tc_mv_per_c = vals[3];
    vc_mv_per_v = vals[4];
    kick_mv     = vals[5];
    noise_mv    = vals[6];
    step_mv     = vals[7];
    t_settle_ns = vals[9];
    p_vdd       = vals[10];
    p_temp      = vals[11];
    law_c0_mv   = vals[12];
    for (k = 0; k < 4; k++) law_k[k] = vals[13 + k];
    if (vals[8] != 0.0 && vals[8] != 1.0) $fatal(1, "fm_array_model: one_below must be 0 or 1");
    one_below = (vals[8] == 1.0);
    if (sigma_mv < 0.0 || noise_mv < 0.0 || step_mv <= 0.0 || t_settle_ns < 0.0 || p_vdd <= 0.0)
      $fatal(1, "fm_array_model: sigma_mv, noise_mv, t_settle_ns must be >= 0, step_mv and vdd > 0");
  endtask

  initial begin
    read_params();
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    draw(seed);
    loaded = 1'b1;
  end

  // Skew at SK in mV
  function automatic real skew_mv();
    int k;
    if (den !== 1'b1) return 0.0;               // MHOLD: SK at VSS
    for (k = 0; k < 17; k++) if (tap[k] === 1'b1) break;
    return (k - TAP_MID) * step_mv;
  endfunction

  // Skew defined: DEN known, one tap, reference pair present
  function automatic bit skew_ok();
    if (den === 1'b0) return 1'b1;
    if (den !== 1'b1 || $isunknown(tap) || !$onehot(tap)) return 1'b0;
    return vrp > vss && vrn < vss;
  endfunction

  // Cell bit at skew s: one_below ? s < d : s > d, random within noise_mv of d
  function automatic logic cell_bit(input int r, input int c, input real s);
    real d;
    d = read_point_mv(r, c);
    if (s - d < noise_mv && d - s < noise_mv) return coin();
    return one_below ? (s < d) : (s > d);
  endfunction

  // Divider settling: time of the last DEN or TAP move
  realtime t_move = -1.0e12;
  logic [17:0] dt_q = 'x;
  initial #0.001 dt_q = {den, tap};           // first known values: the settled start
  always @(den, tap) begin
    if (!$isunknown(dt_q) && {den, tap} !== dt_q) t_move = $realtime;
    dt_q = {den, tap};
  end

  // Column precharge since the last strobe; bitlines rest precharged
  bit charged = 1'b1;
  always @(pre_n) if (pre_n === 1'b0) charged = 1'b1;

  // Column latches
  logic [15:0] q_lat = 'x;
  assign q = q_lat;

  bit warned = 1'b0;

  always @(posedge stb) begin
    bit supply_ok, settled, drive;
    int row;
    real s;
    // Selected row
    row = -1;
    if (!$isunknown(sel) && $onehot(sel))
      for (int r = 0; r < N; r++) if (sel[r]) row = r;
    // Supply as the parameter file says, within 1 mV
    supply_ok = vdd - vss - p_vdd < 0.001 && p_vdd - (vdd - vss) < 0.001;
    if (!supply_ok && !warned) begin
      $display("fm_array_model: VDD-VSS is %.4f V at a strobe, the parameter file's vdd %.4f V: Q is X",
               vdd - vss, p_vdd);
      warned = 1'b1;
    end
    // Row drives the precharged columns
    drive = loaded && supply_ok && en === 1'b1 && rd === 1'b1 && pre_n === 1'b1 && row >= 0 && charged;
    // Dividers settled since the last DEN or TAP move
    settled = $realtime - t_move >= t_settle_ns;
    s = skew_mv();
    for (int c = 0; c < N; c++)
      q_lat[c] = (drive && settled && skew_ok()) ? cell_bit(row, c, s) : 1'bx;
    charged = 1'b0;
  end
endmodule
