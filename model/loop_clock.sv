// ---------------------------------------------------------------------------
// loop_clock.sv  one modulator cycle of phases per clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_clock (
  input  integer release_cycle,
  input  integer cycles,
  output logic   rst_n,
  output logic   chclk,
  output logic   phi1,
  output logic   phi2,
  output logic   strobe,
  output integer n
);

  // a cycle lasts 100 ns, and only the order of its edges matters
  localparam time T_RELEASE = 5;
  localparam time T_CHCLK   = 10;
  localparam time T_PHI1    = 20;
  localparam time T_DECIDE  = 50;
  localparam time T_STROBE  = 60;
  localparam time T_PHI2    = 70;
  localparam time T_END     = 90;
  localparam time PERIOD    = 100;

  initial begin
    {chclk, phi1, phi2, strobe} = 4'b0000;
    n = -1;

    // chopgen in reset before its first clock
    #1 rst_n = 1'b0;
    #(PERIOD - 1);

    for (int cycle = 0; cycle < cycles; cycle++) begin
      n = cycle;
      #(T_RELEASE)            if (cycle >= release_cycle) rst_n = 1'b1;
      #(T_CHCLK - T_RELEASE)  chclk  = 1'b1;
      #(T_PHI1 - T_CHCLK)     phi1   = 1'b1;
      #(T_DECIDE - T_PHI1)    phi1   = 1'b0;
      #(T_STROBE - T_DECIDE)  strobe = 1'b1;
      #(T_PHI2 - T_STROBE)    {chclk, strobe, phi2} = 3'b001;
      #(T_END - T_PHI2)       phi2   = 1'b0;
      #(PERIOD - T_END);
    end
  end

endmodule
