// dumsd2 loop model
`timescale 1ns / 1ps

module dumsd2_model #(
    parameter real GAIN1_DB   = 1000.0,
    parameter real GAIN2_DB   = 1000.0,
    parameter real PARASITIC1 = 0.0,
    parameter real PARASITIC2 = 0.0,
    parameter real KTC_UV     = 0.0,
    parameter real OTA_UV     = 0.0,
    parameter real OFFSET_MV  = 0.0,
    parameter integer SEED    = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,
    output logic dout,
    output real  v1,
    output real  v2
);

  // loop coefficients and levels
  localparam real A1 = 0.25;
  localparam real A2 = 0.5;
  localparam real B2 = 0.25;
  localparam real VREF = 0.5;

  // charge that each integrator switches onto its summing node in phi2, over Ci
  localparam real SWITCHED1 = A1;
  localparam real SWITCHED2 = A2 + B2;

  // 1000 dB stands for an ideal OTA: the leakage and gain error then round to exactly 1
  real gain1_db = GAIN1_DB;
  real gain2_db = GAIN2_DB;
  real parasitic1 = PARASITIC1;
  real parasitic2 = PARASITIC2;
  real ktc_uv = KTC_UV;
  real ota_uv = OTA_UV;
  real offset_mv = OFFSET_MV;
  real v1_start = 0.0;
  real v2_start = 0.0;
  integer seed = SEED;

  real x;
  real y;
  real ktc_draw;
  real ota_draw;
  logic sampled;

  // Set the block parameters and the start state at run time; v1 and v2 take the start state at
  // the next reset.
  task automatic configure(input real gain1, input real gain2, input real cp1, input real cp2,
                           input real ktc, input real ota, input real offset, input integer noise_seed,
                           input real v1_reset, input real v2_reset);
    gain1_db = gain1;
    gain2_db = gain2;
    parasitic1 = cp1;
    parasitic2 = cp2;
    ktc_uv = ktc;
    ota_uv = ota;
    offset_mv = offset;
    seed = noise_seed;
    v1_start = v1_reset;
    v2_start = v2_reset;
  endtask

  // M6 leakage
  function automatic real leakage(input real gain_db, input real switched, input real parasitic);
    real gain;
    gain = 10.0 ** (gain_db / 20.0);
    return (1.0 + (1.0 + parasitic) / gain) / (1.0 + (1.0 + switched + parasitic) / gain);
  endfunction

  // M7 gain error
  function automatic real gain_error(input real gain_db, input real switched, input real parasitic);
    real gain;
    gain = 10.0 ** (gain_db / 20.0);
    return 1.0 / (1.0 + (1.0 + switched + parasitic) / gain);
  endfunction

  // phi1: sample the input, decide on the held v2
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= 1'b0;
      sampled <= 1'b0;
      v1 <= v1_start;
      v2 <= v2_start;
    end else begin
      // M1 comparator
      dout <= (v2 - offset_mv * 1.0e-3) >= 0.0;

      // M2 feedback level
      y = ((v2 - offset_mv * 1.0e-3) >= 0.0) ? VREF : -VREF;

      // M3 sampled input, each noise a standard normal draw resolved to a millionth
      ktc_draw = $dist_normal(seed, 0, 1000000) / 1.0e6;
      ota_draw = $dist_normal(seed, 0, 1000000) / 1.0e6;
      x = vin + ktc_uv * 1.0e-6 * ktc_draw + ota_uv * 1.0e-6 * ota_draw;
      sampled <= 1'b1;
    end
  end

  // phi2: both integrators take the phi1 samples, integrator 2 the v1 held before this update
  always @(negedge clk) begin
    if (rst_n && sampled) begin
      // M4 first integrator
      v1 <= leakage(gain1_db, SWITCHED1, parasitic1) * v1
            + gain_error(gain1_db, SWITCHED1, parasitic1) * A1 * (x - y);

      // M5 second integrator
      v2 <= leakage(gain2_db, SWITCHED2, parasitic2) * v2
            + gain_error(gain2_db, SWITCHED2, parasitic2) * (A2 * v1 - B2 * y);
    end
  end

endmodule
