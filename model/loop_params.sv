// ---------------------------------------------------------------------------
// loop_params.sv  model parameters from params.txt
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_params (
  output real    vref,
  output real    b1,
  output real    b2,
  output real    wx,
  output real    w1,
  output real    w2,
  output real    a1,
  output real    a2,
  output real    range1,
  output real    range2,
  output real    sr1,
  output real    tau1,
  output real    sr2,
  output real    tau2,
  output real    t2,
  output real    off,
  output real    inj,
  output real    delta,
  output real    ktc1,
  output real    vn1,
  output real    ktc2,
  output real    cmp_off,
  output real    square1,
  output real    cube1,
  output real    flip_gain,
  output real    flip_input,
  output real    flip_ref,
  output integer seed,
  output integer release_cycle,
  output integer cycles
);

  localparam int COUNT = 30;
  localparam string FILE = "params.txt";

  string names [COUNT] = '{
    "vref", "b1", "b2", "wx", "w1", "w2", "a1", "a2", "range1", "range2",
    "sr1", "tau1", "sr2", "tau2", "t2", "off", "inj", "delta", "ktc1", "vn1",
    "ktc2", "cmp_off", "seed", "release", "cycles", "square1", "cube1", "flip_gain",
    "flip_input", "flip_ref"
  };

  string nonnegative_names [12] = '{
    "a1", "a2", "range1", "range2", "sr1", "tau1", "sr2", "tau2", "t2", "ktc1", "vn1", "ktc2"
  };
  string integer_names [3] = '{"seed", "release", "cycles"};

  real values [COUNT];
  bit  seen   [COUNT];

  function automatic int index_of(input string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name) return k;
    return -1;
  endfunction

  function automatic bit integral(input real value);
    return value == $floor(value) && value > -2.0 ** 31 && value < 2.0 ** 31;
  endfunction

  // read every name exactly once
  initial begin
    integer fd, code, k;
    string  name;
    real    value;

    fd = $fopen(FILE, "r");
    if (fd == 0) $fatal(1, "%s: cannot open", FILE);
    for (k = 0; k < COUNT; k++) seen[k] = 1'b0;

    forever begin
      code = $fscanf(fd, "%s", name);
      if (code != 1) break;
      code = $fscanf(fd, "%f", value);
      if (code != 1) $fatal(1, "%s: no number after %s", FILE, name);
      k = index_of(name);
      if (k < 0)    $fatal(1, "%s: unknown name %s", FILE, name);
      if (seen[k])  $fatal(1, "%s: %s given twice", FILE, name);
      seen[k]   = 1'b1;
      values[k] = value;
    end
    $fclose(fd);

    for (k = 0; k < COUNT; k++)
      if (!seen[k]) $fatal(1, "%s: %s is missing", FILE, names[k]);

    // ranges
    foreach (nonnegative_names[k])
      if (values[index_of(nonnegative_names[k])] < 0.0)
        $fatal(1, "%s: %s must not be negative", FILE, nonnegative_names[k]);
    if (values[index_of("vref")] <= 0.0) $fatal(1, "%s: vref must be positive", FILE);
    foreach (integer_names[k])
      if (!integral(values[index_of(integer_names[k])]))
        $fatal(1, "%s: %s must be an integer", FILE, integer_names[k]);
    if (values[index_of("release")] < 0.0) $fatal(1, "%s: release must not be negative", FILE);
    if (values[index_of("cycles")] < 1.0)  $fatal(1, "%s: cycles must be at least one", FILE);

    vref    = values[0];
    b1      = values[1];
    b2      = values[2];
    wx      = values[3];
    w1      = values[4];
    w2      = values[5];
    a1      = values[6];
    a2      = values[7];
    range1  = values[8];
    range2  = values[9];
    sr1     = values[10];
    tau1    = values[11];
    sr2     = values[12];
    tau2    = values[13];
    t2      = values[14];
    off     = values[15];
    inj     = values[16];
    delta   = values[17];
    ktc1    = values[18];
    vn1     = values[19];
    ktc2    = values[20];
    cmp_off = values[21];
    seed    = $rtoi(values[22]);
    release_cycle = $rtoi(values[23]);
    cycles  = $rtoi(values[24]);
    square1    = values[25];
    cube1      = values[26];
    flip_gain  = values[27];
    flip_input = values[28];
    flip_ref   = values[29];
  end

endmodule
