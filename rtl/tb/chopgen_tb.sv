// ---------------------------------------------------------------------------
// chopgen_tb.sv  self-checking bench of the chopper generator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module chopgen_tb;

  localparam int PERIOD  = 1023;
  localparam int BLOCKS  = 2 * PERIOD + 8;
  localparam int SYNC    = 5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ch;
  int   failures = 0;
  int   unknowns = 0;
  logic signs [BLOCKS];
  int   ones;
  bit   checking = 1'b0;

  chopgen dut (.clk(clk), .rst_n(rst_n), .ch(ch));

  always #122 clk = ~clk;

  // reset: output known from the assertion on
  initial begin
    #5 rst_n = 1'b0;
    #1 checking = 1'b1;
    if ($isunknown(ch)) unknowns++;
    repeat (3) @(posedge clk);
    #1;
    if ($isunknown(ch)) unknowns++;
    rst_n = 1'b1;
  end

  always @(negedge clk)
    if (checking && $isunknown(ch)) unknowns++;

  // block structure, nulls at DC and fs/2
  initial begin
    logic [3:0] block;
    int dc, alternate;
    bit same;
    wait (checking && rst_n);
    repeat (SYNC) @(posedge clk);
    for (int b = 0; b < BLOCKS; b++) begin
      for (int k = 0; k < 4; k++) begin
        @(posedge clk);
        #1 block[k] = ch;
      end
      dc = 0;
      alternate = 0;
      for (int k = 0; k < 4; k++) begin
        dc += block[k] ? 1 : -1;
        alternate += ((k % 2) ? -1 : 1) * (block[k] ? 1 : -1);
      end
      if (dc != 0 || alternate != 0 || block[0] != block[1] || block[2] != block[3]) begin
        failures++;
        if (failures < 5) $display("block %0d is %b", b, block);
      end
      signs[b] = block[0];
    end

    // sign sequence of a maximal 10-bit LFSR: period 1023, 512 ones
    ones = 0;
    for (int b = 0; b < PERIOD; b++) ones += signs[b];
    if (ones != 512) begin
      failures++;
      $display("%0d positive blocks in 1023", ones);
    end
    for (int b = 0; b < BLOCKS - PERIOD; b++)
      if (signs[b] != signs[b + PERIOD]) begin
        failures++;
        $display("sign sequence does not repeat at 1023");
        break;
      end
    for (int shift = 1; shift < PERIOD; shift++)
      if (PERIOD % shift == 0) begin
        same = 1'b1;
        for (int b = 0; b < PERIOD; b++)
          if (signs[b] != signs[b + shift]) same = 1'b0;
        if (same) begin
          failures++;
          $display("sign sequence repeats at %0d", shift);
        end
      end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
