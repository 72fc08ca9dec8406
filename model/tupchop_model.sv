// ---------------------------------------------------------------------------
// tupchop_model.sv  closed-loop behavioural modulator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tupchop_model;

  `include "loop_frame.svh"

  // chopper: the circuit's own logic, so both run one sequence
  chopgen chopper (.clk(chclk), .rst_n(rst_n), .ch(ch));

  // the closed loop never loads its integrators
  assign load = 1'b0;
  initial begin
    v1_load = 0.0;
    v2_load = 0.0;
  end

  // quantizer
  real  q;
  logic d;

  quantizer_model quantizer (
    .phi1(phi1), .x(x), .v1(v1), .v2(v2), .wx(wx), .w1(w1), .w2(w2),
    .cmp_off(cmp_off), .vref(vref), .d(d), .q(q), .y(y)
  );

  // input and table files
  integer input_fd, table_fd;

  initial begin
    input_fd = $fopen("x.txt", "r");
    if (input_fd == 0) $fatal(1, "x.txt: cannot open");
    table_fd = $fopen("loop.txt", "w");
    if (table_fd == 0) $fatal(1, "loop.txt: cannot open");
    $fwrite(table_fd, "n bit x v1 v2 ch ct path\n");
  end

  always @(posedge chclk)
    if ($fscanf(input_fd, "%f", x) != 1)
      $fatal(1, "x.txt: no value for cycle %0d of %0d", n, cycles);

  always @(posedge strobe) begin
    $fwrite(table_fd, "%0d %0d %.17g %.17g %.17g %0d %0d %.17g\n",
            n, d, x, v1, v2, ch ? 1 : -1, $rtoi(ct), path);
    if (n == cycles - 1) begin
      $fclose(table_fd);
      $finish;
    end
  end

endmodule
