// verlna model blocker sweep

`timescale 1ns / 1ps
`include "verlna_params.svh"

module tb_blocker;

  localparam real FS_HZ         = 2e9;
  localparam real WANTED_HZ     = 1e6;
  localparam real WANTED_DBM    = -60.0;
  localparam int  SEED          = 5;
  localparam real BLOCKER_FIRST = -40.0;
  localparam real BLOCKER_STEP  = 2.0;
  localparam int  LEVELS        = 21;
  localparam real PI            = 3.141592653589793;
  // Correlate over whole microseconds. Every tone and mixing product then completes whole cycles
  // against the 1 MHz wanted tone, and no blocker power leaks into its gain.
  localparam int  SAMPLES       = 4000;
  // Drive the tones this long before the correlation starts: the filters' start-up transient of a
  // blocker 40 dB above the wanted tone would otherwise leak into its gain.
  localparam int  SETTLE        = 64;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  real  x_i = 0.0, x_q = 0.0;
  real  y_i, y_q, idd_a;
  logic ready;

  int  wake_samples;
  real offsets_mhz[6] = '{-500.0, -300.0, -100.0, 100.0, 300.0, 500.0};

  verlna_model #(`VERLNA_PARAMS, .FS_HZ(FS_HZ), .SEED(SEED)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .hg(1'b1), .x_i(x_i), .x_q(x_q), .vdd_lf(0.0),
    .vdd_rf_i(0.0), .vdd_rf_q(0.0), .y_i(y_i), .y_q(y_q), .idd_a(idd_a), .ready(ready));

  always #0.5 clk = ~clk;

  function automatic real amplitude(input real power_dbm);
    return $sqrt(1e-3 * 10.0 ** (power_dbm / 10.0));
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

  // Drive the wanted tone and a blocker, return the wanted tone's gain in dB
  task automatic wanted_gain(input real blocker_hz, input real blocker_amplitude,
                             output real gain_db);
    real wanted_amplitude, wanted_i, wanted_q, phase, cross_re, cross_im, power_in;
    wanted_amplitude = amplitude(WANTED_DBM);
    cross_re         = 0.0;
    cross_im         = 0.0;
    power_in         = 0.0;
    restart();
    for (int k = -SETTLE; k < SAMPLES; k++) begin
      wanted_i = wanted_amplitude * $cos(2.0 * PI * WANTED_HZ / FS_HZ * k);
      wanted_q = wanted_amplitude * $sin(2.0 * PI * WANTED_HZ / FS_HZ * k);
      phase    = 2.0 * PI * blocker_hz / FS_HZ * k;
      x_i      = wanted_i + blocker_amplitude * $cos(phase);
      x_q      = wanted_q + blocker_amplitude * $sin(phase);
      step();
      if (!ready)
        $fatal(1, "tb_blocker: ready low during a measurement");
      if (k < 0)
        continue;
      cross_re += y_i * wanted_i + y_q * wanted_q;
      cross_im += y_q * wanted_i - y_i * wanted_q;
      power_in += wanted_i * wanted_i + wanted_q * wanted_q;
    end
    x_i     = 0.0;
    x_q     = 0.0;
    gain_db = 10.0 * $log10((cross_re * cross_re + cross_im * cross_im) / (power_in * power_in));
  endtask

  string out_path;
  int    file;
  real   clear_gain_db, gain_db, desense_db, blocker_dbm, previous_dbm, previous_desense_db;
  real   point_mhz, point_dbm;
  real   desense_1db_dbm[6];
  bit    found[6];

  initial begin
    wake_samples = $ceil(dut.WAKE_US * 1e-6 * FS_HZ * (1.0 - 1e-12));

    // One point only, for the model bench
    if ($value$plusargs("offset_mhz=%f", point_mhz)) begin
      if (!$value$plusargs("blocker_dbm=%f", point_dbm))
        $fatal(1, "tb_blocker: +offset_mhz without +blocker_dbm");
      wanted_gain(0.0, 0.0, clear_gain_db);
      wanted_gain(point_mhz * 1e6, amplitude(point_dbm), gain_db);
      $display("tb_blocker: corner %s, blocker %g dBm at %+g MHz, gain %.4f dB, clear %.4f dB",
               `VERLNA_CORNER, point_dbm, point_mhz, gain_db, clear_gain_db);
      $display("desense_db = %.6f", clear_gain_db - gain_db);
      $finish(0);
    end

    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "tb_blocker: no output file (+out=FILE)");
    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "tb_blocker: cannot write %s", out_path);
    $fdisplay(file, "offset_mhz,blocker_dbm,gain_db,desense_db");
    $display("tb_blocker: corner %s, wanted %g dBm at %+g MHz, %0d samples a point, into %s",
             `VERLNA_CORNER, WANTED_DBM, WANTED_HZ / 1e6, SAMPLES, out_path);

    // Measure the gain without a blocker
    // Every point restarts the model, so all see the same noise and it cancels in the desense.
    wanted_gain(0.0, 0.0, clear_gain_db);
    $display("tb_blocker: no blocker, gain %.4f dB", clear_gain_db);

    // Sweep each offset
    foreach (offsets_mhz[i]) begin
      found[i] = 1'b0;
      for (int k = 0; k < LEVELS; k++) begin
        blocker_dbm = BLOCKER_FIRST + BLOCKER_STEP * k;
        wanted_gain(offsets_mhz[i] * 1e6, amplitude(blocker_dbm), gain_db);
        desense_db = clear_gain_db - gain_db;
        $fdisplay(file, "%.0f,%.1f,%.6f,%.6f", offsets_mhz[i], blocker_dbm, gain_db, desense_db);
        $display("tb_blocker: offset %+5.0f MHz, blocker %6.1f dBm, gain %8.4f dB, %s %8.4f dB",
                 offsets_mhz[i], blocker_dbm, gain_db, "desense", desense_db);
        if (!found[i] && k > 0 && desense_db >= 1.0) begin
          desense_1db_dbm[i] = previous_dbm + (blocker_dbm - previous_dbm)
                               * (1.0 - previous_desense_db) / (desense_db - previous_desense_db);
          found[i] = 1'b1;
        end
        previous_dbm        = blocker_dbm;
        previous_desense_db = desense_db;
      end
    end
    $fclose(file);

    // Report the 1 dB desensitization points
    foreach (offsets_mhz[i]) begin
      if (!found[i])
        $fatal(1, "tb_blocker: FAIL: no 1 dB desensitization at %+g MHz up to %g dBm",
               offsets_mhz[i], BLOCKER_FIRST + BLOCKER_STEP * (LEVELS - 1));
      $display("blocker_1db_dbm(%+0.0f MHz) = %.3f", offsets_mhz[i], desense_1db_dbm[i]);
    end
    $display("tb_blocker: done");
    $finish(0);
  end

endmodule
