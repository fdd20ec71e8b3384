// verlna model compression sweep

`timescale 1ns / 1ps
`include "verlna_params.svh"

module tb_compression;

  localparam real FS_HZ     = 2e9;
  localparam real TONE_HZ   = 1e6;
  localparam int  SEED      = 3;
  localparam int  SAMPLES   = 4000;
  // Drive the tone this long before the correlation starts, past the filters' start-up transient
  localparam int  SETTLE    = 64;
  localparam real PIN_STEP  = 0.5;
  localparam real PI        = 3.141592653589793;

  // Levels of each mode, 0.5 dB apart: hg -40 to 0 dBm, lg -30 to +15 dBm
  localparam real PIN_FIRST_HG = -40.0;
  localparam int  LEVELS_HG    = 81;
  localparam real PIN_FIRST_LG = -30.0;
  localparam int  LEVELS_LG    = 91;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic hg    = 1'b1;
  real  x_i = 0.0, x_q = 0.0;
  real  y_i, y_q, idd_a;
  logic ready;

  int wake_samples;

  verlna_model #(`VERLNA_PARAMS, .FS_HZ(FS_HZ), .SEED(SEED)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .hg(hg), .x_i(x_i), .x_q(x_q), .vdd_lf(0.0),
    .vdd_rf_i(0.0), .vdd_rf_q(0.0), .y_i(y_i), .y_q(y_q), .idd_a(idd_a), .ready(ready));

  always #0.5 clk = ~clk;

  function automatic real dbm(input real power_w);
    return 10.0 * $log10(power_w / 1e-3);
  endfunction

  // Advance one sample
  task automatic step();
    @(posedge clk);
    #0.25;
  endtask

  // Reset, enable and wait out the wake-up
  task automatic restart();
    rst_n = 1'b0;
    step();
    rst_n = 1'b1;
    en    = 1'b1;
    repeat (wake_samples) step();
  endtask

  // Drive one tone and correlate the output with it
  task automatic tone(input real amplitude, output real gain_re, output real gain_im,
                      output real power_out);
    real phase, cross_re, cross_im, power_in;
    cross_re  = 0.0;
    cross_im  = 0.0;
    power_in  = 0.0;
    power_out = 0.0;
    for (int k = -SETTLE; k < SAMPLES; k++) begin
      phase = 2.0 * PI * TONE_HZ / FS_HZ * k;
      x_i   = amplitude * $cos(phase);
      x_q   = amplitude * $sin(phase);
      step();
      if (!ready)
        $fatal(1, "tb_compression: ready low during a measurement");
      if (k < 0)
        continue;
      cross_re  += y_i * x_i + y_q * x_q;
      cross_im  += y_q * x_i - y_i * x_q;
      power_in  += x_i * x_i + x_q * x_q;
      power_out += y_i * y_i + y_q * y_q;
    end
    gain_re   = cross_re / power_in;
    gain_im   = cross_im / power_in;
    power_out = power_out / SAMPLES;
    x_i       = 0.0;
    x_q       = 0.0;
  endtask

  string out_path, mode;
  int    file, levels;
  real   pin_first;
  real   pin_dbm, pout_dbm, total_dbm, gain_db, gain_re, gain_im, power_out;
  real   first_gain_db, previous_pin_dbm, previous_pout_dbm, previous_gain_db, p1db_in_dbm;
  bit    found = 1'b0;

  initial begin
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "tb_compression: no output file (+out=FILE)");
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "tb_compression: no mode (+mode=hg or +mode=lg)");
    if (mode == "hg") begin
      hg        = 1'b1;
      pin_first = PIN_FIRST_HG;
      levels    = LEVELS_HG;
    end else if (mode == "lg") begin
      hg        = 1'b0;
      pin_first = PIN_FIRST_LG;
      levels    = LEVELS_LG;
    end else
      $fatal(1, "tb_compression: mode '%s' is neither hg nor lg", mode);
    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "tb_compression: cannot write %s", out_path);
    $fdisplay(file, "pin_dbm,pout_dbm,gain_db");
    wake_samples = $ceil(dut.WAKE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));
    $display("tb_compression: corner %s, %s, %0d levels from %g dBm, %0d samples each, into %s",
             `VERLNA_CORNER, mode, levels, pin_first, SAMPLES, out_path);

    // Sweep the input power
    // Restart before every level so that each sees the same noise. The held levels then differ only
    // by rounding, and the rise check needs no noise margin.
    for (int k = 0; k < levels; k++) begin
      pin_dbm = pin_first + PIN_STEP * k;
      restart();
      tone($sqrt(1e-3 * 10.0 ** (pin_dbm / 10.0)), gain_re, gain_im, power_out);
      gain_db   = 10.0 * $log10(gain_re * gain_re + gain_im * gain_im);
      pout_dbm  = pin_dbm + gain_db;
      total_dbm = dbm(power_out);
      $fdisplay(file, "%.2f,%.6f,%.6f", pin_dbm, pout_dbm, gain_db);
      $display("tb_compression: pin %6.1f dBm, fundamental %9.4f dBm, total %9.4f dBm, %s %8.4f dB",
               pin_dbm, pout_dbm, total_dbm, "gain", gain_db);

      // Check the rise and find the 1 dB point
      if (k == 0)
        first_gain_db = gain_db;
      else begin
        if (pout_dbm < previous_pout_dbm - 1e-6)
          $fatal(1, "tb_compression: FAIL: pout falls from %.6f to %.6f dBm at pin %.1f dBm",
                 previous_pout_dbm, pout_dbm, pin_dbm);
        if (!found && gain_db <= first_gain_db - 1.0) begin
          p1db_in_dbm = previous_pin_dbm + (pin_dbm - previous_pin_dbm)
                        * (first_gain_db - 1.0 - previous_gain_db) / (gain_db - previous_gain_db);
          found = 1'b1;
        end
      end
      previous_pin_dbm  = pin_dbm;
      previous_pout_dbm = pout_dbm;
      previous_gain_db  = gain_db;
    end
    $fclose(file);

    if (!found)
      $fatal(1, "tb_compression: FAIL: the gain never falls 1 dB below its %.4f dB at %g dBm",
             first_gain_db, pin_first);
    if (mode == "lg")
      $display("p1db_lg_in_dbm = %.3f", p1db_in_dbm);
    else
      $display("p1db_in_dbm = %.3f", p1db_in_dbm);
    $display("tb_compression: done, pout rises at every step");
    $finish(0);
  end

endmodule
