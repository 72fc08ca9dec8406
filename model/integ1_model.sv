// ---------------------------------------------------------------------------
// integ1_model.sv  chopped first integrator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module integ1_model (
  input  logic   phi1,
  input  logic   phi2,
  input  logic   ch,
  input  real    x,
  input  real    y,
  input  logic   load,
  input  real    v_load,
  input  real    b1,
  input  real    a1,
  input  real    delta,
  input  real    off,
  input  real    inj,
  input  real    ktc1,
  input  real    vn1,
  input  real    sr1,
  input  real    tau1,
  input  real    t2,
  input  real    range1,
  input  real    square1,
  input  real    cube1,
  input  real    flip_gain,
  input  real    flip_input,
  input  real    flip_ref,
  input  integer seed,
  output real    v1,
  output real    ct,
  output real    path
);

  import loop_pkg::*;

  localparam int NORMAL_SCALE = 1_000_000;

  real    ch_now;
  real    ch_last;
  real    last_x;
  real    last_y;
  integer state;
  bit     started = 1'b0;

  initial begin
    v1     = 0.0;
    last_x = 0.0;
    last_y = 0.0;
  end

  // chopper transition in the interphase, seen at phi1
  always @(posedge phi1) begin
    ch_now = ch ? 1.0 : -1.0;
    if (!started) begin
      ch_last = ch_now;
      state   = seed;
      started = 1'b1;
    end
    if (load) v1 = v_load;

    ct = (1.0 - ch_now * ch_last) / 2.0;
    if (ct != 0.0)
      v1 = v1 * cfb(delta, ch_last) / cfb(delta, ch_now) * (1.0 + flip_gain)
           + b1 * (flip_input * last_x + flip_ref * last_y) + off * (ch_now - ch_last);
    path = off * ch_now + 2.0 * off * ch_now * ct;
    ch_last = ch_now;
  end

  // charge transfer
  always @(posedge phi2) begin
    real sigma, noise, pole, gain, u1, size, target;
    sigma = $sqrt(ktc1 * ktc1 + vn1 * vn1);
    noise = (sigma == 0.0) ? 0.0 : sigma * $itor($dist_normal(state, 0, NORMAL_SCALE)) / NORMAL_SCALE;

    pole   = 1.0 - b1 * inverse_gain(a1);
    gain   = b1 / cfb(delta, ch_now) * (1.0 - (1.0 + b1) * inverse_gain(a1));
    u1     = x - y + off * ch_now + inj * ct + noise;
    size   = (u1 < 0.0) ? -u1 : u1;
    target = pole * v1 + gain * u1 * (1.0 + square1 * size + cube1 * u1 * u1);
    v1     = clip(settle(v1, target, sr1, tau1, t2), range1);
    last_x = x;
    last_y = y;
  end

endmodule
