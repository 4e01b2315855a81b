`timescale 1ps / 1fs

// Self-checking testbench of lna_model: small-signal gain, compression at LEVEL, and output noise.
module tb_lna_model;

  parameter real A1_MAG = 4.0;
  parameter real A1_PHASE_DEG = 30.0;
  parameter real A3 = 100.0;
  parameter real NF_DB = 3.0;
  parameter real H_IN = 0.5;
  parameter real SAMPLE_RATE_HZ = 1.0e9;
  parameter integer SEED = 1;
  parameter real LEVEL = 0.05;           // pin amplitude of the compression check (V)

  localparam real PI = 3.14159265358979;
  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;

  // tones sit on bin TONE_BIN of TONE_COUNT samples, so the DFT sees whole periods
  localparam integer TONE_COUNT = 4096;
  localparam integer TONE_BIN = 64;
  localparam integer NOISE_COUNT = 65536;

  // expected figures
  localparam real COMPRESSION = A3 / A1_MAG;
  localparam real NOISE_VARIANCE = 4.0 * 1.380649e-23 * 290.0 * 50.0 * (10.0 ** (NF_DB / 10.0) - 1.0)
                                   * H_IN * H_IN * SAMPLE_RATE_HZ;
  localparam real SQUEEZE = (COMPRESSION < 0.0) ? -COMPRESSION : COMPRESSION;
  localparam real SMALL = (SQUEEZE * LEVEL * LEVEL > 1.0e-5) ? 3.0e-3 / $sqrt(SQUEEZE) : LEVEL;

  logic clk = 1'b0;
  real x_i = 0.0, x_q = 0.0;
  real y_i, y_q;

  lna_model #(
    .A1_MAG(A1_MAG), .A1_PHASE_DEG(A1_PHASE_DEG), .A3(A3), .NF_DB(NF_DB), .H_IN(H_IN),
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .SEED(SEED)
  ) dut (.clk(clk), .x_i(x_i), .x_q(x_q), .y_i(y_i), .y_q(y_q));

  always #(PERIOD_PS / 2.0) clk = ~clk;

  // Complex gain at one tone, y e^{-j theta} averaged over whole periods. Each negedge reads the
  // output of the previous sample and sets the next input.
  task automatic tone(input real amplitude, output real gain_re, output real gain_im);
    real angle, sum_re, sum_im;
    integer n;
    sum_re = 0.0;
    sum_im = 0.0;
    for (n = 0; n <= TONE_COUNT; n++) begin
      @(negedge clk);
      if (n > 0) begin
        angle = 2.0 * PI * TONE_BIN * (n - 1) / TONE_COUNT;
        sum_re += y_i * $cos(angle) + y_q * $sin(angle);
        sum_im += y_q * $cos(angle) - y_i * $sin(angle);
      end
      angle = 2.0 * PI * TONE_BIN * n / TONE_COUNT;
      x_i = (n < TONE_COUNT) ? amplitude * $cos(angle) : 0.0;
      x_q = (n < TONE_COUNT) ? amplitude * $sin(angle) : 0.0;
    end
    gain_re = sum_re / (TONE_COUNT * amplitude);
    gain_im = sum_im / (TONE_COUNT * amplitude);
  endtask

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real degrees(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // Noise error of a tone's gain, relative, 6 sigma. Noise on I and Q adds 4 sigma^2 to |u|^2 on average.
  function automatic real tone_tolerance(input real amplitude);
    return 6.0 * $sqrt(NOISE_VARIANCE / TONE_COUNT) / amplitude + 1.0e-9;
  endfunction

  function automatic real expected_gain(input real amplitude);
    return A1_MAG * (1.0 - COMPRESSION * (amplitude * amplitude + 4.0 * NOISE_VARIANCE));
  endfunction

  task automatic check_tone(input string name, input real amplitude, input real expected, input real tolerance);
    real gain_re, gain_im, magnitude, phase_error;
    tone(amplitude, gain_re, gain_im);
    magnitude = $sqrt(gain_re * gain_re + gain_im * gain_im);
    phase_error = degrees(gain_re, gain_im) - A1_PHASE_DEG;
    phase_error = phase_error - 360.0 * $floor(phase_error / 360.0 + 0.5);
    $display("%s_level = %.6g", name, amplitude);
    $display("%s_gain_db = %.6g", name, db(magnitude));
    $display("%s_phase_deg = %.6g", name, degrees(gain_re, gain_im));
    if ((magnitude / expected - 1.0) ** 2 > tolerance ** 2)
      $fatal(1, "%s: gain %g at %g V, expected %g within %g", name, magnitude, amplitude, expected, tolerance * expected);
    if ((phase_error * PI / 180.0) ** 2 > tolerance ** 2)
      $fatal(1, "%s: phase %g deg at %g V, expected %g deg", name, degrees(gain_re, gain_im), amplitude, A1_PHASE_DEG);
  endtask

  // Each of I and Q should carry |a1|^2 S f_s. Its estimate over NOISE_COUNT samples has a
  // relative sigma of sqrt(2/NOISE_COUNT), and the check allows 5 of them.
  task automatic check_noise();
    real sum_i, sum_q, expected, ratio_i, ratio_q, tolerance;
    integer n;
    sum_i = 0.0;
    sum_q = 0.0;
    x_i = 0.0;
    x_q = 0.0;
    @(negedge clk);
    for (n = 0; n < NOISE_COUNT; n++) begin
      @(negedge clk);
      sum_i += y_i * y_i;
      sum_q += y_q * y_q;
    end
    expected = A1_MAG * A1_MAG * NOISE_VARIANCE;
    tolerance = 5.0 * $sqrt(2.0 / NOISE_COUNT);
    $display("noise_expected_v2 = %.6g", expected);
    if (expected == 0.0) begin
      if (sum_i != 0.0 || sum_q != 0.0)
        $fatal(1, "noise: output carries noise with NF_DB = 0");
      return;
    end
    ratio_i = sum_i / NOISE_COUNT / expected;
    ratio_q = sum_q / NOISE_COUNT / expected;
    $display("noise_i_ratio = %.6g", ratio_i);
    $display("noise_q_ratio = %.6g", ratio_q);
    if ((ratio_i - 1.0) ** 2 > tolerance ** 2 || (ratio_q - 1.0) ** 2 > tolerance ** 2)
      $fatal(1, "noise: I and Q carry %g and %g of |a1|^2 S f_s = %g V^2, allowed 1 +- %g",
             ratio_i, ratio_q, expected, tolerance);
  endtask

  initial begin
    if (LEVEL <= 0.0)
      $fatal(1, "LEVEL must be a positive pin amplitude");

    // small signal, where a3 takes at most 1e-5 of the gain
    check_tone("small", SMALL, A1_MAG, tone_tolerance(SMALL) + 1.0e-4);

    // compression, |a1| - a3 A^2
    check_tone("model", LEVEL, expected_gain(LEVEL), tone_tolerance(LEVEL));

    check_noise();

    $display("lna_model checks passed");
    $finish;
  end

endmodule
