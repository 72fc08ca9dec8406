// ---------------------------------------------------------------------------
// loop_frame.svh  parameters, phases and integrators of the model's two tops
// ---------------------------------------------------------------------------
// Included inside tupchop_model and tupchop_track.

  // the second integrator draws its noise from a stream of its own
  localparam int NOISE_STREAM2 = 32'h5DEECE66;

  // parameters
  real    vref, b1, b2, wx, w1, w2, a1, a2, range1, range2;
  real    sr1, tau1, sr2, tau2, t2, off, inj, delta, ktc1, vn1, ktc2, cmp_off;
  real    square1, cube1, flip_gain, flip_input, flip_ref;
  integer seed, release_cycle, cycles;

  loop_params params (
    .vref(vref), .b1(b1), .b2(b2), .wx(wx), .w1(w1), .w2(w2), .a1(a1), .a2(a2),
    .range1(range1), .range2(range2), .sr1(sr1), .tau1(tau1), .sr2(sr2), .tau2(tau2),
    .t2(t2), .off(off), .inj(inj), .delta(delta), .ktc1(ktc1), .vn1(vn1), .ktc2(ktc2),
    .cmp_off(cmp_off), .square1(square1), .cube1(cube1), .flip_gain(flip_gain),
    .flip_input(flip_input), .flip_ref(flip_ref), .seed(seed), .release_cycle(release_cycle),
    .cycles(cycles)
  );

  // phases
  logic   rst_n, chclk, phi1, phi2, strobe;
  integer n;

  loop_clock clock (
    .release_cycle(release_cycle), .cycles(cycles), .rst_n(rst_n), .chclk(chclk),
    .phi1(phi1), .phi2(phi2), .strobe(strobe), .n(n)
  );

  // integrators; load sets v1 and v2 to v1_load and v2_load at a cycle's start
  real  x, y, v1, v2, v1_load, v2_load, ct, path;
  logic ch, load;

  integ1_model integ1 (
    .phi1(phi1), .phi2(phi2), .ch(ch), .x(x), .y(y), .load(load), .v_load(v1_load),
    .b1(b1), .a1(a1), .delta(delta), .off(off), .inj(inj), .ktc1(ktc1), .vn1(vn1),
    .sr1(sr1), .tau1(tau1), .t2(t2), .range1(range1), .square1(square1), .cube1(cube1),
    .flip_gain(flip_gain), .flip_input(flip_input), .flip_ref(flip_ref), .seed(seed),
    .v1(v1), .ct(ct), .path(path)
  );

  integ2_model integ2 (
    .phi1(phi1), .phi2(phi2), .v1(v1), .load(load), .v_load(v2_load),
    .b2(b2), .a2(a2), .ktc2(ktc2), .sr2(sr2), .tau2(tau2), .t2(t2), .range2(range2),
    .seed(seed ^ NOISE_STREAM2), .v2(v2)
  );
