// ---------------------------------------------------------------------------
// quantizer_model.sv  adder, comparator and DAC level
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module quantizer_model (
  input  logic phi1,
  input  real  x,
  input  real  v1,
  input  real  v2,
  input  real  wx,
  input  real  w1,
  input  real  w2,
  input  real  cmp_off,
  input  real  vref,
  output logic d,
  output real  q,
  output real  y
);

  // decision at the fall of phi1
  always @(negedge phi1) begin
    q = wx * x + w1 * v1 + w2 * v2 + cmp_off;
    d = (q >= 0.0);
    y = d ? vref : -vref;
  end

endmodule
