// ---------------------------------------------------------------------------
// loop_pkg.sv  settling, clipping and feedback capacitance
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

package loop_pkg;

  // feedback capacitance of a chopper state, normalised to C2
  function automatic real cfb(input real delta, input real ch);
    return 1.0 - delta * ch / 2.0;
  endfunction

  // slew limit, then exponential settling (sr or tau of zero is ideal)
  function automatic real settle(input real v, input real target, input real sr,
                                 input real tau, input real t);
    real step, size, direction, slew_time, error;
    if (sr == 0.0 || tau == 0.0)
      return target;
    step      = target - v;
    size      = (step < 0.0) ? -step : step;
    direction = (step < 0.0) ? -1.0 : 1.0;
    if (size <= sr * tau) begin
      error = step * $exp(-t / tau);
    end else begin
      slew_time = size / sr - tau;
      if (slew_time >= t)
        return v + direction * sr * t;
      error = direction * sr * tau * $exp(-(t - slew_time) / tau);
    end
    return target - error;
  endfunction

  // output range, zero for none
  function automatic real clip(input real v, input real range);
    if (range == 0.0) return v;
    if (v > range)    return range;
    if (v < -range)   return -range;
    return v;
  endfunction

  // 1/A, zero for an ideal amplifier
  function automatic real inverse_gain(input real gain);
    return (gain == 0.0) ? 0.0 : 1.0 / gain;
  endfunction

endpackage
