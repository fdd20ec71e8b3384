// verlna model self-checking testbench

`timescale 1ns / 1ps
`include "verlna_params.svh"

module tb_verlna_model;

  localparam real FS_HZ       = 2e9;
  localparam real TONE_HZ     = 1e6;
  localparam real OFFSET_HZ   = 300e6;
  localparam int  SEED        = 11;
  localparam int  LONG        = 65536;
  localparam int  SHORT       = 4096;
  localparam int  SETTLE      = 512;     // samples of each tone before it is measured: the networks settle
  localparam real PI          = 3.141592653589793;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0          = 290.0;
  localparam real SMALL_W     = 1e-7;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic hg    = 1'b1;
  real  x_i = 0.0, x_q = 0.0;
  real  vdd_lf = 0.0, vdd_rf_i = 0.0, vdd_rf_q = 0.0;
  real  y_i, y_q, idd_a;
  logic ready;

  real a1_re, a1_im, a1_mag, hps_re, hps_im, hps_mag, c3, c5, noise_power;
  real a1_lg_re, a1_lg_im, a1_lg_mag, c3_lg;
  real gin_re, gin_im, gin_mag, gout_re, gout_im, gin_lg_re, gin_lg_im, gin_lg_mag;
  real tone_hz = TONE_HZ;
  int  wake_samples, fall_samples, rise_samples;
  int  samples_after_reset = 0;
  bit  measuring = 1'b0;

  verlna_model #(`VERLNA_PARAMS, .FS_HZ(FS_HZ), .SEED(SEED)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .hg(hg), .x_i(x_i), .x_q(x_q), .vdd_lf(vdd_lf),
    .vdd_rf_i(vdd_rf_i), .vdd_rf_q(vdd_rf_q), .y_i(y_i), .y_q(y_q), .idd_a(idd_a), .ready(ready));

  always #0.5 clk = ~clk;

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real db20(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real dbm(input real power_w);
    return 10.0 * $log10(power_w / 1e-3);
  endfunction

  // Input power (W) of 1 dB of compression, c p + c5 p^2 = 0.109, and of the output's peak,
  // 3 c p + 5 c5 p^2 = 1
  function automatic real one_db_power(input real c, input real c5);
    if (c5 > 0.0)
      return (-c + $sqrt(c * c + 4.0 * c5 * 0.109)) / (2.0 * c5);
    return 0.109 / c;
  endfunction

  function automatic real peak_power(input real c, input real c5);
    if (c5 > 0.0)
      return (-3.0 * c + $sqrt(9.0 * c * c + 20.0 * c5)) / (10.0 * c5);
    return 1.0 / (3.0 * c);
  endfunction

  // Complex product
  task automatic multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                          output real re, output real im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  // Response of a biquad of the model at an offset from the carrier
  task automatic biquad_at(input real b0_re, input real b0_im, input real b1_re, input real b1_im,
                           input real b2_re, input real b2_im, input real a1_re, input real a1_im,
                           input real a2_re, input real a2_im, input real offset_hz,
                           output real re, output real im);
    real q_re, q_im, q2_re, q2_im, t_re, t_im, num_re, num_im, den_re, den_im, den;
    q_re = $cos(2.0 * PI * offset_hz / FS_HZ);
    q_im = -$sin(2.0 * PI * offset_hz / FS_HZ);
    multiply(q_re, q_im, q_re, q_im, q2_re, q2_im);
    num_re = b0_re;
    num_im = b0_im;
    multiply(b1_re, b1_im, q_re, q_im, t_re, t_im);
    num_re += t_re;
    num_im += t_im;
    multiply(b2_re, b2_im, q2_re, q2_im, t_re, t_im);
    num_re += t_re;
    num_im += t_im;
    den_re = 1.0;
    den_im = 0.0;
    multiply(a1_re, a1_im, q_re, q_im, t_re, t_im);
    den_re += t_re;
    den_im += t_im;
    multiply(a2_re, a2_im, q2_re, q2_im, t_re, t_im);
    den_re += t_re;
    den_im += t_im;
    den = den_re * den_re + den_im * den_im;
    re  = (num_re * den_re + num_im * den_im) / den;
    im  = (num_im * den_re - num_re * den_im) / den;
  endtask

  // Input and output networks of each mode at an offset
  task automatic networks_at(input real offset_hz, output real in_re, output real in_im,
                             output real in_lg_re, output real in_lg_im, output real out_re,
                             output real out_im);
    biquad_at(dut.HIN_B0_RE, dut.HIN_B0_IM, dut.HIN_B1_RE, dut.HIN_B1_IM, dut.HIN_B2_RE,
              dut.HIN_B2_IM, dut.HIN_A1_RE, dut.HIN_A1_IM, dut.HIN_A2_RE, dut.HIN_A2_IM, offset_hz,
              in_re, in_im);
    biquad_at(dut.HIN_LG_B0_RE, dut.HIN_LG_B0_IM, dut.HIN_LG_B1_RE, dut.HIN_LG_B1_IM,
              dut.HIN_LG_B2_RE, dut.HIN_LG_B2_IM, dut.HIN_LG_A1_RE, dut.HIN_LG_A1_IM,
              dut.HIN_LG_A2_RE, dut.HIN_LG_A2_IM, offset_hz, in_lg_re, in_lg_im);
    biquad_at(dut.HOUT_B0_RE, dut.HOUT_B0_IM, dut.HOUT_B1_RE, dut.HOUT_B1_IM, dut.HOUT_B2_RE,
              dut.HOUT_B2_IM, dut.HOUT_A1_RE, dut.HOUT_A1_IM, dut.HOUT_A2_RE, dut.HOUT_A2_IM,
              offset_hz, out_re, out_im);
  endtask

  // Report one figure and stop on a miss
  task automatic check(input string name, input real measured, input real expected,
                       input real tolerance, input string unit);
    $display("%-26s measured %.7g, expected %.7g, tolerance %g %s", {name, ":"}, measured, expected,
             tolerance, unit);
    if (!((measured - expected) <= tolerance && (expected - measured) <= tolerance))
      $fatal(1, "tb_verlna_model: FAIL: %s", name);
  endtask

  // Advance one sample and read the registered outputs
  task automatic step();
    @(posedge clk);
    #0.25;
    if (rst_n) begin
      samples_after_reset++;
      if ($isunknown(ready) || $isunknown(dut.high))
        $fatal(1, "tb_verlna_model: FAIL: ready is %b, the mode %b at %t", ready, dut.high,
               $realtime);
      if (y_i != y_i || y_q != y_q || idd_a != idd_a)
        $fatal(1, "tb_verlna_model: FAIL: NaN on an output at %t", $realtime);
      if (measuring && !ready)
        $fatal(1, "tb_verlna_model: FAIL: ready low during a measurement at %t", $realtime);
    end
  endtask

  // Reset, enable and wait out the wake-up
  task automatic restart();
    rst_n = 1'b0;
    step();
    rst_n = 1'b1;
    en    = 1'b1;
    repeat (wake_samples) step();
  endtask

  // Drive a tone on x or vdd_rf and correlate the output with it
  task automatic tone(input bit on_supply, input real amplitude, input int count,
                      output real gain_re, output real gain_im);
    real phase, drive_i, drive_q, cross_re, cross_im, power_in;
    cross_re  = 0.0;
    cross_im  = 0.0;
    power_in  = 0.0;
    measuring = 1'b1;
    for (int k = 0; k < count; k++) begin
      phase   = 2.0 * PI * tone_hz / FS_HZ * k;
      drive_i = amplitude * $cos(phase);
      drive_q = amplitude * $sin(phase);
      if (on_supply) begin
        vdd_rf_i = drive_i;
        vdd_rf_q = drive_q;
      end else begin
        x_i = drive_i;
        x_q = drive_q;
      end
      step();
      if (k >= SETTLE) begin
        cross_re += y_i * drive_i + y_q * drive_q;
        cross_im += y_q * drive_i - y_i * drive_q;
        power_in += drive_i * drive_i + drive_q * drive_q;
      end
    end
    gain_re   = cross_re / power_in;
    gain_im   = cross_im / power_in;
    measuring = 1'b0;
    x_i       = 0.0;
    x_q       = 0.0;
    vdd_rf_i  = 0.0;
    vdd_rf_q  = 0.0;
  endtask

  // Count the samples from the rise of en to ready
  task automatic wake(output int count);
    count = 0;
    en    = 1'b1;
    x_i   = $sqrt(SMALL_W);
    step();
    while (!ready) begin
      if (y_i != 0.0 || y_q != 0.0)
        $fatal(1, "tb_verlna_model: FAIL: output %g%+gj before ready", y_i, y_q);
      if (idd_a != dut.IDD_MA * 1e-3)
        $fatal(1, "tb_verlna_model: FAIL: idd_a %g A with en high", idd_a);
      count++;
      if (count > wake_samples + 16)
        $fatal(1, "tb_verlna_model: FAIL: ready still low %0d samples after en", count);
      step();
    end
    if (y_i == 0.0 && y_q == 0.0)
      $fatal(1, "tb_verlna_model: FAIL: output still 0 with ready high");
    x_i = 0.0;
  endtask

  // Drive hg to level and count the samples that keep the old mode's gain
  // Each sample's |y / x| is taken for the mode whose small-signal gain it lies nearer in dB. The
  // count stops at the first sample of the new mode, and a later return to the old fails. The caller
  // holds x steady through every edge, since a step of x would ring through the model's filters.
  task automatic mode_edge(input logic level, input int span, output int count);
    real gain_hg, gain_lg, gain, old_db, new_db;
    bit  switched;
    gain_hg   = a1_mag * (1.0 - c3 * SMALL_W - c5 * SMALL_W * SMALL_W);
    gain_lg   = a1_lg_mag * (1.0 - c3_lg * SMALL_W);
    old_db    = db20(level ? gain_lg : gain_hg);
    new_db    = db20(level ? gain_hg : gain_lg);
    count     = 0;
    switched  = 1'b0;
    hg        = level;
    measuring = 1'b1;
    repeat (span) begin
      step();
      if (idd_a != dut.IDD_MA * 1e-3)
        $fatal(1, "tb_verlna_model: FAIL: idd_a %g A after hg moved to %b", idd_a, level);
      gain = db20(magnitude(y_i, y_q) / x_i);
      if ((gain - new_db) ** 2 < (gain - old_db) ** 2)
        switched = 1'b1;
      else if (switched)
        $fatal(1, "tb_verlna_model: FAIL: gain back to the old mode at %t", $realtime);
      else
        count++;
    end
    measuring = 1'b0;
  endtask

  real gain_re, gain_im, small_re, small_im, expected_re, expected_im;
  real power, level, amplitude, output_dbm, previous_dbm, peak_dbm;
  real error_re, error_im;
  real offset_in_re, offset_in_im, offset_out_re, offset_out_im, offset_c3, offset_c5;
  real first_noise[16];
  real levels[9] = '{0.25, 0.5, 0.81, 1.0, 1.21, 2.0, 4.0, 16.0, 100.0};
  int  count, held_misses;

  // Gain, noise figure and 1 dB compression of one mode against its parameters
  // The gain is taken at -40 dBm, the cubic's own small drop included. With NF up to 5 dB the tone is
  // over 40 dB above the output noise, so 2^16 samples give the gain to about 3e-4 dB and 0.002 deg.
  // The noise is taken at x = 0: the mean of |y|^2 over 2^16 samples has a 0.4 % standard deviation,
  // at most 0.017 dB of NF. The checks' names start with prefix; small_re, small_im return the gain.
  task automatic mode_checks(input string prefix, input real a_re, input real a_im, input real c,
                             input real c5, input real nf_expected, output real small_re,
                             output real small_im);
    real expected_re, expected_im, ratio_re, ratio_im, a_mag, power, gain_re, gain_im;
    a_mag = magnitude(a_re, a_im);

    // Gain and its phase
    restart();
    tone(1'b0, $sqrt(SMALL_W), LONG, small_re, small_im);
    expected_re = a_re * (1.0 - c * SMALL_W - c5 * SMALL_W * SMALL_W);
    expected_im = a_im * (1.0 - c * SMALL_W - c5 * SMALL_W * SMALL_W);
    ratio_re    = small_re * expected_re + small_im * expected_im;
    ratio_im    = small_im * expected_re - small_re * expected_im;
    check({prefix, "gain"}, db20(magnitude(small_re, small_im)),
          db20(magnitude(expected_re, expected_im)), 0.05, "dB");
    check({prefix, "gain phase against a1"}, $atan2(ratio_im, ratio_re) * 180.0 / PI, 0.0, 0.5,
          "deg");

    // Noise figure, once the tone's tail in the filters has died out
    repeat (64) step();
    power = 0.0;
    measuring = 1'b1;
    repeat (LONG) begin
      step();
      power += y_i * y_i + y_q * y_q;
    end
    measuring = 1'b0;
    check({prefix, "noise figure"},
          10.0 * $log10(1.0 + power / LONG / (K_BOLTZMANN * T0 * FS_HZ * a_mag * a_mag)),
          nf_expected, 0.1, "dB");

    // Compression at the 1 dB point
    restart();
    tone(1'b0, $sqrt(one_db_power(c, c5)), SHORT, gain_re, gain_im);
    check({prefix, "compression at the 1 dB point"}, db20(a_mag / magnitude(gain_re, gain_im)), 1.0,
          0.05, "dB");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // Gains and cubics as the tone at TONE_HZ sees them through the networks
    networks_at(TONE_HZ, gin_re, gin_im, gin_lg_re, gin_lg_im, gout_re, gout_im);
    gin_mag      = magnitude(gin_re, gin_im);
    gin_lg_mag   = magnitude(gin_lg_re, gin_lg_im);
    multiply(dut.A1_RE, dut.A1_IM, gin_re, gin_im, a1_re, a1_im);
    multiply(a1_re, a1_im, gout_re, gout_im, a1_re, a1_im);
    multiply(dut.A1_LG_RE, dut.A1_LG_IM, gin_lg_re, gin_lg_im, a1_lg_re, a1_lg_im);
    multiply(a1_lg_re, a1_lg_im, gout_re, gout_im, a1_lg_re, a1_lg_im);
    a1_mag       = magnitude(a1_re, a1_im);
    a1_lg_mag    = magnitude(a1_lg_re, a1_lg_im);
    c3           = dut.C3 * gin_mag * gin_mag;
    c5           = dut.C5 * gin_mag ** 4;
    c3_lg        = dut.C3_LG * gin_lg_mag * gin_lg_mag;
    hps_re       = dut.HPS_RE;
    hps_im       = dut.HPS_IM;
    hps_mag      = magnitude(hps_re, hps_im);
    noise_power  = (10.0 ** (dut.NF_DB / 10.0) - 1.0) * K_BOLTZMANN * T0 * FS_HZ * a1_mag * a1_mag;
    wake_samples = $ceil(dut.WAKE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
    fall_samples = $ceil(dut.MODE_FALL_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
    rise_samples = $ceil(dut.MODE_RISE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
    $display("tb_verlna_model: corner %s, a1 %g%+gj, c3 %g /W, c5 %g /W2, NF %g dB, h_ps %g%+gj, %s %0d %s",
             `VERLNA_CORNER, a1_re, a1_im, c3, c5, dut.NF_DB, hps_re, hps_im, "wake", wake_samples,
             "samples");
    $display("tb_verlna_model: lg a1 %g%+gj, c3 %g /W, NF %g dB, %s %0d and %0d samples",
             a1_lg_re, a1_lg_im, c3_lg, dut.NF_LG_DB, "mode fall and rise", fall_samples,
             rise_samples);

    // Refuse a dead amplifier
    if (a1_mag == 0.0 || (c3 <= 0.0 && c5 <= 0.0) || c5 < 0.0 || dut.NF_DB <= 0.0 || hps_mag == 0.0 || dut.IDD_MA <= 0.0)
      $fatal(1, "tb_verlna_model: FAIL: %s", {"the parameters give a dead amplifier ",
             "(a1, C3, NF_DB, h_ps or IDD_MA not set)"});
    if (a1_lg_mag == 0.0 || c3_lg <= 0.0 || dut.NF_LG_DB <= 0.0 || dut.MODE_FALL_US < 0.0
        || dut.MODE_RISE_US < 0.0)
      $fatal(1, "tb_verlna_model: FAIL: %s", {"the parameters give a dead amplifier in lg ",
             "(A1_LG, C3_LG or NF_LG_DB not set, or a mode time below 0)"});

    // Refuse modes that the edge checks cannot tell apart
    if ((db20(a1_mag) - db20(a1_lg_mag)) ** 2 < 1.0)
      $fatal(1, "tb_verlna_model: FAIL: the gains of hg and lg lie within 1 dB: %g and %g dB",
             db20(a1_mag), db20(a1_lg_mag));

    // Hold reset
    repeat (4) step();
    rst_n = 1'b1;

    // 2. Enable low
    x_i   = $sqrt(SMALL_W);
    power = 0.0;
    repeat (256) begin
      step();
      power += y_i * y_i + y_q * y_q;
      if (idd_a != dut.IOFF_UA * 1e-6)
        $fatal(1, "tb_verlna_model: FAIL: idd_a %g A with en low", idd_a);
    end
    x_i = 0.0;
    check("enable low |y|^2", power, 0.0, 0.0, "W");
    check("enable low idd_a", idd_a, dut.IOFF_UA * 1e-6, 0.0, "A");

    // 3. Wake
    wake(count);
    check("wake", count, wake_samples, 0.0, "samples");
    check("enable high idd_a", idd_a, dut.IDD_MA * 1e-3, 0.0, "A");

    // Drop en, then wake again
    en = 1'b0;
    x_i = $sqrt(SMALL_W);
    step();
    x_i = 0.0;
    check("en fall ready", ready, 0.0, 0.0, "level");
    check("en fall |y|", magnitude(y_i, y_q), 0.0, 0.0, "sqrt(W)");
    repeat (8) step();
    wake(count);
    check("wake again", count, wake_samples, 0.0, "samples");

    // Reset halfway through a wake
    en = 1'b0;
    step();
    en = 1'b1;
    repeat (wake_samples / 2) step();
    rst_n = 1'b0;
    step();
    rst_n = 1'b1;
    wake(count);
    check("wake after reset", count, wake_samples, 0.0, "samples");

    // 4 to 6. Gain, noise figure and compression at the 1 dB point in hg, then held above the peak
    mode_checks("", a1_re, a1_im, c3, c5, dut.NF_DB, small_re, small_im);

    // Step through the peak
    // Restart before every level so that each sees the same noise. The held levels then differ only
    // by rounding, and the rise check needs no noise margin.
    peak_dbm     = dbm((a1_mag * dut.PEAK / gin_mag) ** 2);
    previous_dbm = -1e9;
    held_misses  = 0;
    foreach (levels[i]) begin
      level     = levels[i];
      amplitude = $sqrt(level * peak_power(c3, c5));
      restart();
      tone(1'b0, amplitude, SHORT, gain_re, gain_im);
      output_dbm = dbm((gain_re ** 2 + gain_im ** 2) * amplitude ** 2);
      if (level >= 1.0)
        check($sformatf("held, %g x peak input", level), output_dbm, peak_dbm, 0.01, "dBm");
      else
        check($sformatf("cubic, %g x peak input", level), output_dbm,
              dbm((a1_mag * amplitude * (1.0 - c3 * amplitude ** 2 - c5 * amplitude ** 4)) ** 2),
              0.01, "dBm");
      if (output_dbm < previous_dbm - 1e-6)
        held_misses++;
      previous_dbm = output_dbm;
    end
    check("held output falls", held_misses, 0.0, 0.0, "levels");

    // 7. Gain change with vdd_lf = 0.1 V, same noise as check 4
    restart();
    vdd_lf = 0.1;
    tone(1'b0, $sqrt(SMALL_W), LONG, gain_re, gain_im);
    vdd_lf = 0.0;
    check("k_dd at 0.1 V", db20(magnitude(gain_re, gain_im) / magnitude(small_re, small_im)),
          db20(1.0 + 0.1 * dut.K_DD), 0.01, "dB");

    // 8. Supply ripple to output at x = 0
    // The ripple is set 20 dB above the output noise. Over 2^16 samples the estimate's relative
    // standard deviation is then 0.04 %, far inside the 1 % limit.
    restart();
    amplitude = $sqrt(100.0 * noise_power * dut.Z0_OUT) / hps_mag;
    tone(1'b1, amplitude, LONG, gain_re, gain_im);
    expected_re = hps_re / $sqrt(dut.Z0_OUT);
    expected_im = hps_im / $sqrt(dut.Z0_OUT);
    error_re    = gain_re - expected_re;
    error_im    = gain_im - expected_im;
    $display("%-26s measured %.7g%+.7gj, expected %.7g%+.7gj, ripple %g V rms",
             "h_ps / sqrt(Z0_OUT):", gain_re, gain_im, expected_re, expected_im, amplitude);
    check("h_ps error", 100.0 * magnitude(error_re, error_im) / magnitude(expected_re, expected_im),
          0.0, 1.0, "%");

    // Selectivity: gain and compression of a tone 300 MHz off the carrier
    // The compression there sits at the centre's 1 dB point over |G_in|^2, because the cubic follows
    // the input network.
    networks_at(OFFSET_HZ, offset_in_re, offset_in_im, gain_re, gain_im, offset_out_re, offset_out_im);
    multiply(dut.A1_RE, dut.A1_IM, offset_in_re, offset_in_im, expected_re, expected_im);
    multiply(expected_re, expected_im, offset_out_re, offset_out_im, expected_re, expected_im);
    offset_c3 = dut.C3 * (offset_in_re ** 2 + offset_in_im ** 2);
    offset_c5 = dut.C5 * (offset_in_re ** 2 + offset_in_im ** 2) ** 2;
    tone_hz   = OFFSET_HZ;
    restart();
    tone(1'b0, $sqrt(SMALL_W), SHORT, gain_re, gain_im);
    check("gain at +300 MHz", db20(magnitude(gain_re, gain_im)),
          db20(magnitude(expected_re, expected_im)
               * (1.0 - offset_c3 * SMALL_W - offset_c5 * SMALL_W * SMALL_W)), 0.05, "dB");
    restart();
    tone(1'b0, $sqrt(one_db_power(offset_c3, offset_c5)), SHORT, small_re, small_im);
    check("compression at +300 MHz", db20(magnitude(gain_re, gain_im) / magnitude(small_re, small_im)),
          1.0, 0.05, "dB");
    tone_hz = TONE_HZ;

    // 9. Low gain: gain, noise figure and compression against the lg parameters
    hg = 1'b0;
    mode_checks("lg ", a1_lg_re, a1_lg_im, c3_lg, 0.0, dut.NF_LG_DB, gain_re, gain_im);

    // 10. Mode changes: the old gain for exactly the delay of each edge, a short pulse ignored
    hg = 1'b1;
    restart();
    x_i = $sqrt(SMALL_W);
    repeat (64) step();
    mode_edge(1'b1, 16, count);
    check("hg held", count, 0.0, 0.0, "samples of lg");
    mode_edge(1'b0, fall_samples + 64, count);
    check("mode fall", count, fall_samples, 0.0, "samples");
    mode_edge(1'b1, rise_samples + 64, count);
    check("mode rise", count, rise_samples, 0.0, "samples");
    mode_edge(1'b0, fall_samples > 0 ? fall_samples - 1 : 0, count);
    mode_edge(1'b1, fall_samples + 64, count);
    check("hg pulse under the fall", count, 0.0, 0.0, "samples of lg");
    x_i = 0.0;

    // Reseed at reset
    restart();
    measuring = 1'b1;
    foreach (first_noise[i]) begin
      step();
      first_noise[i] = y_i;
    end
    measuring = 1'b0;
    restart();
    measuring = 1'b1;
    count = 0;
    foreach (first_noise[i]) begin
      step();
      if (y_i != first_noise[i])
        count++;
    end
    measuring = 1'b0;
    check("noise after reset", count, 0.0, 0.0, "samples that differ");

    // 1. Unknowns and NaN, checked on every sample by step
    check("X, Z or NaN", 0.0, 0.0, 0.0, $sformatf("samples of %0d", samples_after_reset));
    $display("tb_verlna_model: PASS");
    $finish(0);
  end

endmodule
