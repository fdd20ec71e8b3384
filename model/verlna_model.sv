// verlna complex-baseband model

`timescale 1ns / 1ps

// Complex biquad, direct form I
// y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2], complex coefficients. The state
// clears while run is low, so the filter starts from rest when the output comes up.
module verlna_biquad #(
  parameter real B0_RE = 1.0,
  parameter real B0_IM = 0.0,
  parameter real B1_RE = 0.0,
  parameter real B1_IM = 0.0,
  parameter real B2_RE = 0.0,
  parameter real B2_IM = 0.0,
  parameter real A1_RE = 0.0,
  parameter real A1_IM = 0.0,
  parameter real A2_RE = 0.0,
  parameter real A2_IM = 0.0
) (
  input  logic clk,
  input  logic run,
  input  real  x_i,
  input  real  x_q,
  output real  y_i,
  output real  y_q
);

  real x1_i = 0.0, x1_q = 0.0, x2_i = 0.0, x2_q = 0.0;
  real y1_i = 0.0, y1_q = 0.0, y2_i = 0.0, y2_q = 0.0;

  always @* begin
    y_i = B0_RE * x_i - B0_IM * x_q + B1_RE * x1_i - B1_IM * x1_q + B2_RE * x2_i - B2_IM * x2_q
          - (A1_RE * y1_i - A1_IM * y1_q) - (A2_RE * y2_i - A2_IM * y2_q);
    y_q = B0_RE * x_q + B0_IM * x_i + B1_RE * x1_q + B1_IM * x1_i + B2_RE * x2_q + B2_IM * x2_i
          - (A1_RE * y1_q + A1_IM * y1_i) - (A2_RE * y2_q + A2_IM * y2_i);
  end

  always @(posedge clk) begin
    x2_i <= run ? x1_i : 0.0;
    x2_q <= run ? x1_q : 0.0;
    x1_i <= run ? x_i : 0.0;
    x1_q <= run ? x_q : 0.0;
    y2_i <= run ? y1_i : 0.0;
    y2_q <= run ? y1_q : 0.0;
    y1_i <= run ? y_i : 0.0;
    y1_q <= run ? y_q : 0.0;
  end

endmodule

module verlna_model #(
  parameter real FS_HZ        = 2e9,
  parameter real A1_RE        = 0.0,
  parameter real A1_IM        = 0.0,
  parameter real A1_LG_RE     = 0.0,
  parameter real A1_LG_IM     = 0.0,
  parameter real K_DD         = 0.0,
  parameter real HPS_RE       = 0.0,
  parameter real HPS_IM       = 0.0,
  parameter real C3           = 0.0,
  parameter real C5           = 0.0,
  parameter real C3_LG        = 0.0,
  parameter real NF_DB        = 0.0,
  parameter real NF_LG_DB     = 0.0,
  parameter real WAKE_US      = 0.0,
  parameter real MODE_FALL_US = 0.0,
  parameter real MODE_RISE_US = 0.0,
  parameter real IDD_MA       = 0.0,
  parameter real IOFF_UA      = 0.0,
  parameter real Z0_OUT       = 1000.0,
  parameter real SEL_FS_HZ    = 0.0,
  parameter real HIN_B0_RE    = 1.0,
  parameter real HIN_B0_IM    = 0.0,
  parameter real HIN_B1_RE    = 0.0,
  parameter real HIN_B1_IM    = 0.0,
  parameter real HIN_B2_RE    = 0.0,
  parameter real HIN_B2_IM    = 0.0,
  parameter real HIN_A1_RE    = 0.0,
  parameter real HIN_A1_IM    = 0.0,
  parameter real HIN_A2_RE    = 0.0,
  parameter real HIN_A2_IM    = 0.0,
  parameter real HIN_LG_B0_RE = 1.0,
  parameter real HIN_LG_B0_IM = 0.0,
  parameter real HIN_LG_B1_RE = 0.0,
  parameter real HIN_LG_B1_IM = 0.0,
  parameter real HIN_LG_B2_RE = 0.0,
  parameter real HIN_LG_B2_IM = 0.0,
  parameter real HIN_LG_A1_RE = 0.0,
  parameter real HIN_LG_A1_IM = 0.0,
  parameter real HIN_LG_A2_RE = 0.0,
  parameter real HIN_LG_A2_IM = 0.0,
  parameter real HOUT_B0_RE   = 1.0,
  parameter real HOUT_B0_IM   = 0.0,
  parameter real HOUT_B1_RE   = 0.0,
  parameter real HOUT_B1_IM   = 0.0,
  parameter real HOUT_B2_RE   = 0.0,
  parameter real HOUT_B2_IM   = 0.0,
  parameter real HOUT_A1_RE   = 0.0,
  parameter real HOUT_A1_IM   = 0.0,
  parameter real HOUT_A2_RE   = 0.0,
  parameter real HOUT_A2_IM   = 0.0,
  parameter int  SEED         = 1
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic hg,
  input  real  x_i,
  input  real  x_q,
  input  real  vdd_lf,
  input  real  vdd_rf_i,
  input  real  vdd_rf_q,
  output real  y_i,
  output real  y_q,
  output real  idd_a,
  output logic ready
);

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0          = 290.0;
  localparam real TWO_PI      = 6.283185307179586;

  // Derived constants
  // The output's peak, where 1 - 3 C3 p - 5 C5 p^2 = 0 (p = 1 / (3 C3) with no C5), at PEAK_W in
  localparam real PEAK_W         = C5 > 0.0 ? (-3.0 * C3 + $sqrt(9.0 * C3 * C3 + 20.0 * C5)) / (10.0 * C5)
                                 : C3 > 0.0 ? 1.0 / (3.0 * C3) : 0.0;
  localparam real PEAK           = $sqrt(PEAK_W) * (1.0 - C3 * PEAK_W - C5 * PEAK_W * PEAK_W);
  localparam real PEAK_LG        = C3_LG > 0.0 ? 2.0 / 3.0 / $sqrt(3.0 * C3_LG) : 0.0;
  localparam real NOISE_POWER    = (10.0 ** (NF_DB / 10.0) - 1.0) * K_BOLTZMANN * T0 * FS_HZ
                                   * (A1_RE * A1_RE + A1_IM * A1_IM);
  localparam real NOISE_POWER_LG = (10.0 ** (NF_LG_DB / 10.0) - 1.0) * K_BOLTZMANN * T0 * FS_HZ
                                   * (A1_LG_RE * A1_LG_RE + A1_LG_IM * A1_LG_IM);
  localparam real NOISE_SIGMA    = $sqrt(NOISE_POWER / 2.0);
  localparam real NOISE_SIGMA_LG = $sqrt(NOISE_POWER_LG / 2.0);
  // Trim the product by 1e-12 before rounding up. 0.562 us at 1 GHz is 562.0000000000001 in
  // floating point and would otherwise give one sample too many.
  localparam int  WAKE_SAMPLES      = $ceil(WAKE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
  localparam int  MODE_FALL_SAMPLES = $ceil(MODE_FALL_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
  localparam int  MODE_RISE_SAMPLES = $ceil(MODE_RISE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));

  logic mode_hg, high, running;
  int mode_count, mode_delay;
  real a1_re, a1_im, noise_sigma;
  real u_i, u_q, u_lg_i, u_lg_q;
  real g_hg, g_lg, f_i, f_q, f_lg_i, f_lg_q;
  real v_i, v_q, v_lg_i, v_lg_q, w_i, w_q;
  real signal_i, signal_q;
  real ripple_i, ripple_q;
  real radius, angle;
  real noise_i, noise_q;
  logic [63:0] state, draw_1, draw_2;
  int wake_count;

  // Refuse a sample rate other than the fit's
  initial begin
    if (SEL_FS_HZ != 0.0 && SEL_FS_HZ != FS_HZ)
      $fatal(1, "verlna_model: FS_HZ %g differs from %g, the rate of the selectivity fit", FS_HZ,
             SEL_FS_HZ);
  end

  // Seed mixer
  function automatic logic [63:0] splitmix(input logic [63:0] seed);
    logic [63:0] z;
    z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // Generator step
  function automatic logic [63:0] xorshift(input logic [63:0] s);
    logic [63:0] t;
    t = s ^ (s >> 12);
    t = t ^ (t << 25);
    return t ^ (t >> 27);
  endfunction

  // Uniform draw in (0, 1]
  function automatic real uniform(input logic [63:0] s);
    logic [63:0] scrambled;
    scrambled = s * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Gain of the cubic and the quintic, held at its peak
  function automatic real cubic(input real power, input real c, input real c5, input real peak);
    if (peak > 0.0 && 3.0 * c * power + 5.0 * c5 * power * power > 1.0)
      return peak / $sqrt(power);
    return 1.0 - c * power - c5 * power * power;
  endfunction

  // Mode after an edge of hg
  // The old mode's parameters are held for MODE_FALL_US after hg falls, or MODE_RISE_US after it
  // rises, and then the new mode's take over at once. The transistors' gain moves between the two
  // over that time, so ready stays high and those samples carry the old gain. A shorter pulse of
  // hg is ignored. hg is buffered from VDD inside the macro, so the mode follows it with en low too.
  always @* begin
    mode_delay = hg ? MODE_RISE_SAMPLES : MODE_FALL_SAMPLES;
    high       = (hg != mode_hg && mode_count >= mode_delay) ? hg : mode_hg;
  end

  // Parameters of the mode
  always @* begin
    a1_re       = high ? A1_RE : A1_LG_RE;
    a1_im       = high ? A1_IM : A1_LG_IM;
    noise_sigma = high ? NOISE_SIGMA : NOISE_SIGMA_LG;
  end

  // Input networks, ahead of the cubic at M1's gate
  // Each mode has its own chain, and both run, so that a mode change switches between settled
  // filters and the gain steps at once, as it does without them.
  assign running = rst_n && en && wake_count >= WAKE_SAMPLES;

  verlna_biquad #(
    .B0_RE(HIN_B0_RE), .B0_IM(HIN_B0_IM), .B1_RE(HIN_B1_RE), .B1_IM(HIN_B1_IM),
    .B2_RE(HIN_B2_RE), .B2_IM(HIN_B2_IM), .A1_RE(HIN_A1_RE), .A1_IM(HIN_A1_IM),
    .A2_RE(HIN_A2_RE), .A2_IM(HIN_A2_IM)
  ) input_hg (.clk(clk), .run(running), .x_i(x_i), .x_q(x_q), .y_i(u_i), .y_q(u_q));

  verlna_biquad #(
    .B0_RE(HIN_LG_B0_RE), .B0_IM(HIN_LG_B0_IM), .B1_RE(HIN_LG_B1_RE), .B1_IM(HIN_LG_B1_IM),
    .B2_RE(HIN_LG_B2_RE), .B2_IM(HIN_LG_B2_IM), .A1_RE(HIN_LG_A1_RE), .A1_IM(HIN_LG_A1_IM),
    .A2_RE(HIN_LG_A2_RE), .A2_IM(HIN_LG_A2_IM)
  ) input_lg (.clk(clk), .run(running), .x_i(x_i), .x_q(x_q), .y_i(u_lg_i), .y_q(u_lg_q));

  // Cubics
  assign g_hg   = cubic(u_i * u_i + u_q * u_q, C3, C5, PEAK);
  assign g_lg   = cubic(u_lg_i * u_lg_i + u_lg_q * u_lg_q, C3_LG, 0.0, PEAK_LG);
  assign f_i    = g_hg * u_i;
  assign f_q    = g_hg * u_q;
  assign f_lg_i = g_lg * u_lg_i;
  assign f_lg_q = g_lg * u_lg_q;

  // Output networks, a1(f) / H_in(f), the same in both modes
  verlna_biquad #(
    .B0_RE(HOUT_B0_RE), .B0_IM(HOUT_B0_IM), .B1_RE(HOUT_B1_RE), .B1_IM(HOUT_B1_IM),
    .B2_RE(HOUT_B2_RE), .B2_IM(HOUT_B2_IM), .A1_RE(HOUT_A1_RE), .A1_IM(HOUT_A1_IM),
    .A2_RE(HOUT_A2_RE), .A2_IM(HOUT_A2_IM)
  ) output_hg (.clk(clk), .run(running), .x_i(f_i), .x_q(f_q), .y_i(v_i), .y_q(v_q));

  verlna_biquad #(
    .B0_RE(HOUT_B0_RE), .B0_IM(HOUT_B0_IM), .B1_RE(HOUT_B1_RE), .B1_IM(HOUT_B1_IM),
    .B2_RE(HOUT_B2_RE), .B2_IM(HOUT_B2_IM), .A1_RE(HOUT_A1_RE), .A1_IM(HOUT_A1_IM),
    .A2_RE(HOUT_A2_RE), .A2_IM(HOUT_A2_IM)
  ) output_lg (.clk(clk), .run(running), .x_i(f_lg_i), .x_q(f_lg_q), .y_i(v_lg_i), .y_q(v_lg_q));

  assign w_i = high ? v_i : v_lg_i;
  assign w_q = high ? v_q : v_lg_q;

  // Gaussian pair by Box-Muller
  assign draw_1  = xorshift(state);
  assign draw_2  = xorshift(draw_1);
  assign radius  = $sqrt(-2.0 * $ln(uniform(draw_1)));
  assign angle   = TWO_PI * uniform(draw_2);
  assign noise_i = noise_sigma * radius * $cos(angle);
  assign noise_q = noise_sigma * radius * $sin(angle);

  // Terms of the equation
  assign signal_i = (1.0 + K_DD * vdd_lf) * (a1_re * w_i - a1_im * w_q);
  assign signal_q = (1.0 + K_DD * vdd_lf) * (a1_re * w_q + a1_im * w_i);
  assign ripple_i = (HPS_RE * vdd_rf_i - HPS_IM * vdd_rf_q) / $sqrt(Z0_OUT);
  assign ripple_q = (HPS_RE * vdd_rf_q + HPS_IM * vdd_rf_i) / $sqrt(Z0_OUT);

  // Output registers
  always @(posedge clk) begin
    if (!rst_n) begin
      state      <= splitmix(64'(SEED));
      wake_count <= 0;
      mode_hg    <= hg;
      mode_count <= 0;
      ready      <= 1'b0;
      y_i        <= 0.0;
      y_q        <= 0.0;
      idd_a      <= 0.0;
    end else begin
      state      <= draw_2;
      mode_hg    <= high;
      mode_count <= hg != high ? mode_count + 1 : 0;
      idd_a      <= en ? IDD_MA * 1e-3 : IOFF_UA * 1e-6;
      if (running) begin
        ready <= 1'b1;
        y_i   <= signal_i + ripple_i + noise_i;
        y_q   <= signal_q + ripple_q + noise_q;
      end else begin
        wake_count <= en ? wake_count + 1 : 0;
        ready      <= 1'b0;
        y_i        <= 0.0;
        y_q        <= 0.0;
      end
    end
  end

endmodule
