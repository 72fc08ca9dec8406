// ---------------------------------------------------------------------------
// integ2_model.sv  second integrator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module integ2_model (
  input  logic   phi1,
  input  logic   phi2,
  input  real    v1,
  input  logic   load,
  input  real    v_load,
  input  real    b2,
  input  real    a2,
  input  real    ktc2,
  input  real    sr2,
  input  real    tau2,
  input  real    t2,
  input  real    range2,
  input  integer seed,
  output real    v2
);

  import loop_pkg::*;

  localparam int NORMAL_SCALE = 1_000_000;

  real    sample;
  integer state;
  bit     started = 1'b0;

  initial v2 = 0.0;

  always @(posedge phi1) begin
    if (!started) begin
      state   = seed;
      started = 1'b1;
    end
    if (load) v2 = v_load;
  end

  // C3 samples v1 at the end of phi1, before v1 moves again
  always @(negedge phi1) sample = v1;

  // charge transfer
  always @(posedge phi2) begin
    real noise, pole, gain, u2, target;
    noise = (ktc2 == 0.0) ? 0.0 : ktc2 * $itor($dist_normal(state, 0, NORMAL_SCALE)) / NORMAL_SCALE;

    pole   = 1.0 - b2 * inverse_gain(a2);
    gain   = b2 * (1.0 - (1.0 + b2) * inverse_gain(a2));
    u2     = sample + noise;
    target = pole * v2 + gain * u2;
    v2     = clip(settle(v2, target, sr2, tau2, t2), range2);
  end

endmodule
