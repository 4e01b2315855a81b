`timescale 1ps / 1fs

// Complex-envelope model of the LNA at 5.5 GHz, from the pin rfin to the pin rfout with the mixer
// load on it. The envelopes are peak volts with v(t) = Re{x e^{jwt}}, and each rising edge of clk
// takes one sample of x, adds the input-referred noise n and gives y = a1 u (1 - (a3/|a1|) |u|^2)
// with u = x + n, so that a tone of amplitude A comes out with amplitude (|a1| - a3 A^2) A.
// AM-PM is not modelled: the third-order term is real and acts in phase with a1.
module lna_model #(
  parameter real A1_MAG = 1.0,           // |V(rfout)/V(rfin)|
  parameter real A1_PHASE_DEG = 0.0,
  parameter real A3 = 0.0,               // 1/V^2, from the single-tone compression fit
  parameter real NF_DB = 0.0,            // against a 50-ohm source at 290 K
  parameter real H_IN = 1.0,             // |V(rfin)/V(emf)| of the 50-ohm source
  parameter real SAMPLE_RATE_HZ = 1.0e9,
  parameter integer SEED = 1
) (
  input  logic clk,
  input  real  x_i,
  input  real  x_q,
  output real  y_i,
  output real  y_q
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real SOURCE_OHMS = 50.0;

  // complex gain
  localparam real A1_RE = A1_MAG * $cos(A1_PHASE_DEG * PI / 180.0);
  localparam real A1_IM = A1_MAG * $sin(A1_PHASE_DEG * PI / 180.0);

  // Added noise EMF of the source, 4 k T0 R_s (F - 1) one-sided, seen at the pin through H_IN.
  // A band of width f_s around the carrier carries S f_s, which is half of E|n|^2, so I and Q
  // each get a variance of S f_s.
  localparam real EMF_DENSITY = 4.0 * BOLTZMANN * T0 * SOURCE_OHMS * (10.0 ** (NF_DB / 10.0) - 1.0);
  localparam real PIN_DENSITY = EMF_DENSITY * H_IN * H_IN;
  localparam real NOISE_SIGMA = $sqrt(PIN_DENSITY * SAMPLE_RATE_HZ);

  // $dist_normal returns integers, so it draws in millionths of a sigma
  localparam integer NORMAL_SCALE = 1000000;

  localparam real PERIOD_PS = 1.0e12 / SAMPLE_RATE_HZ;

  integer state = SEED;
  real n_i, n_q, u_i, u_q, squeeze;
  real last_edge = -1.0;

  initial begin
    if (A1_MAG <= 0.0 || NF_DB < 0.0 || H_IN <= 0.0 || SAMPLE_RATE_HZ <= 0.0)
      $fatal(1, "lna_model: A1_MAG %g, NF_DB %g, H_IN %g, SAMPLE_RATE_HZ %g out of range",
             A1_MAG, NF_DB, H_IN, SAMPLE_RATE_HZ);
    y_i = 0.0;
    y_q = 0.0;
  end

  always @(posedge clk) begin
    // the noise is sized for SAMPLE_RATE_HZ, so the clock must keep to it
    if (last_edge >= 0.0 && ($realtime - last_edge - PERIOD_PS) ** 2 > (1.0e-6 * PERIOD_PS) ** 2)
      $fatal(1, "lna_model: clock period %g ps, SAMPLE_RATE_HZ asks for %g ps", $realtime - last_edge, PERIOD_PS);
    last_edge = $realtime;

    // input-referred noise
    n_i = NOISE_SIGMA * $dist_normal(state, 0, NORMAL_SCALE) / NORMAL_SCALE;
    n_q = NOISE_SIGMA * $dist_normal(state, 0, NORMAL_SCALE) / NORMAL_SCALE;
    u_i = x_i + n_i;
    u_q = x_q + n_q;

    // y = a1 u (1 - (a3/|a1|) |u|^2)
    squeeze = 1.0 - A3 / A1_MAG * (u_i * u_i + u_q * u_q);
    y_i <= squeeze * (A1_RE * u_i - A1_IM * u_q);
    y_q <= squeeze * (A1_RE * u_q + A1_IM * u_i);
  end

endmodule
