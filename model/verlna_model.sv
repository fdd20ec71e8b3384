// verlna complex-baseband model

`timescale 1ns / 1ps

module verlna_model #(
  parameter real FS_HZ        = 1e9,
  parameter real A1_RE        = 0.0,
  parameter real A1_IM        = 0.0,
  parameter real A1_LG_RE     = 0.0,
  parameter real A1_LG_IM     = 0.0,
  parameter real K_DD         = 0.0,
  parameter real HPS_RE       = 0.0,
  parameter real HPS_IM       = 0.0,
  parameter real C3           = 0.0,
  parameter real C3_LG        = 0.0,
  parameter real NF_DB        = 0.0,
  parameter real NF_LG_DB     = 0.0,
  parameter real WAKE_US      = 0.0,
  parameter real MODE_FALL_US = 0.0,
  parameter real MODE_RISE_US = 0.0,
  parameter real IDD_MA       = 0.0,
  parameter real IOFF_UA      = 0.0,
  parameter real Z0_OUT       = 1000.0,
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
  localparam real PEAK           = C3 > 0.0 ? 2.0 / 3.0 / $sqrt(3.0 * C3) : 0.0;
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

  logic mode_hg, high;
  int mode_count, mode_delay;
  real a1_re, a1_im, c3, peak, noise_sigma;
  real power_in, shape;
  real f_i, f_q;
  real signal_i, signal_q;
  real ripple_i, ripple_q;
  real radius, angle;
  real noise_i, noise_q;
  logic [63:0] state, draw_1, draw_2;
  int wake_count;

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
    c3          = high ? C3 : C3_LG;
    peak        = high ? PEAK : PEAK_LG;
    noise_sigma = high ? NOISE_SIGMA : NOISE_SIGMA_LG;
  end

  // Cubic held at its peak
  always @* begin
    power_in = x_i * x_i + x_q * x_q;
    if (c3 > 0.0 && 3.0 * c3 * power_in > 1.0)
      shape = peak / $sqrt(power_in);
    else
      shape = 1.0 - c3 * power_in;
    f_i = shape * x_i;
    f_q = shape * x_q;
  end

  // Gaussian pair by Box-Muller
  assign draw_1  = xorshift(state);
  assign draw_2  = xorshift(draw_1);
  assign radius  = $sqrt(-2.0 * $ln(uniform(draw_1)));
  assign angle   = TWO_PI * uniform(draw_2);
  assign noise_i = noise_sigma * radius * $cos(angle);
  assign noise_q = noise_sigma * radius * $sin(angle);

  // Terms of the equation
  assign signal_i = (1.0 + K_DD * vdd_lf) * (a1_re * f_i - a1_im * f_q);
  assign signal_q = (1.0 + K_DD * vdd_lf) * (a1_re * f_q + a1_im * f_i);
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
      if (en && wake_count >= WAKE_SAMPLES) begin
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
