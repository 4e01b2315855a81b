`timescale 1ps / 1fs

// Two-tone testbench of lna_model: the tones at 5.4 and 5.5 GHz, the third-order products at 5.3
// and 5.6 GHz, each taken by a DFT over whole periods and checked against the model's equation.
module tb_lna_two_tone;

  parameter real A1_MAG = 4.0;
  parameter real A1_PHASE_DEG = 30.0;
  parameter real A3 = 100.0;
  parameter real NF_DB = 3.0;
  parameter real H_IN = 0.5;
  parameter real SAMPLE_RATE_HZ = 1.0e9;
  parameter integer SEED = 1;
  parameter real LEVEL = 0.01;           // pin amplitude of each tone (V)

  localparam real PI = 3.14159265358979;
  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;

  // Bins of 5 kHz at 1 GHz: the tones sit at -100 MHz and 0 from the carrier, the products at
  // -200 MHz and +100 MHz. The long record keeps the noise in each bin 30 dB under the products.
  localparam integer COUNT = 200000;
  localparam integer SPACING_BIN = 20000;

  localparam real NOISE_VARIANCE = 4.0 * 1.380649e-23 * 290.0 * 50.0 * (10.0 ** (NF_DB / 10.0) - 1.0)
                                   * H_IN * H_IN * SAMPLE_RATE_HZ;

  logic clk = 1'b0;
  real x_i = 0.0, x_q = 0.0;
  real y_i, y_q;

  lna_model #(
    .A1_MAG(A1_MAG), .A1_PHASE_DEG(A1_PHASE_DEG), .A3(A3), .NF_DB(NF_DB), .H_IN(H_IN),
    .SAMPLE_RATE_HZ(SAMPLE_RATE_HZ), .SEED(SEED)
  ) dut (.clk(clk), .x_i(x_i), .x_q(x_q), .y_i(y_i), .y_q(y_q));

  always #(PERIOD_PS / 2.0) clk = ~clk;

  // DFT sums at the bins -2, -1, 0 and +1 spacings from the carrier
  real sum_re [0:3];
  real sum_im [0:3];
  real amplitude [0:3];

  task automatic check(input string name, input real measured, input real expected, input real tolerance);
    $display("%s = %.6g", name, measured);
    if ((measured - expected) ** 2 > tolerance ** 2)
      $fatal(1, "%s: %g V, expected %g V within %g", name, measured, expected, tolerance);
  endtask

  initial begin : run
    real angle, tolerance;
    integer n, k;
    if (LEVEL <= 0.0)
      $fatal(1, "LEVEL must be a positive pin amplitude");
    for (k = 0; k < 4; k++) begin
      sum_re[k] = 0.0;
      sum_im[k] = 0.0;
    end

    // each negedge reads the output of the previous sample and sets the next input
    for (n = 0; n <= COUNT; n++) begin
      @(negedge clk);
      if (n > 0)
        for (k = 0; k < 4; k++) begin
          angle = 2.0 * PI * (k - 2) * SPACING_BIN * (n - 1) / COUNT;
          sum_re[k] += y_i * $cos(angle) + y_q * $sin(angle);
          sum_im[k] += y_q * $cos(angle) - y_i * $sin(angle);
        end
      angle = -2.0 * PI * SPACING_BIN * n / COUNT;
      x_i = (n < COUNT) ? LEVEL * (1.0 + $cos(angle)) : 0.0;
      x_q = (n < COUNT) ? LEVEL * $sin(angle) : 0.0;
    end
    for (k = 0; k < 4; k++)
      amplitude[k] = $sqrt(sum_re[k] ** 2 + sum_im[k] ** 2) / COUNT;

    // |x|^2 x with two tones of A gives 3 A^3 at each tone and A^3 at each product
    tolerance = 6.0 * A1_MAG * $sqrt(NOISE_VARIANCE / COUNT) + 1.0e-12;
    $display("tone_level = %.6g", LEVEL);
    check("tone_upper_out", amplitude[2], (A1_MAG - 3.0 * A3 * LEVEL * LEVEL) * LEVEL, tolerance);
    check("tone_lower_out", amplitude[1], (A1_MAG - 3.0 * A3 * LEVEL * LEVEL) * LEVEL, tolerance);
    check("product_upper_out", amplitude[3], (A3 < 0.0 ? -A3 : A3) * LEVEL ** 3, tolerance);
    check("product_lower_out", amplitude[0], (A3 < 0.0 ? -A3 : A3) * LEVEL ** 3, tolerance);
    $display("lna_model two-tone checks passed");
    $finish;
  end

endmodule
