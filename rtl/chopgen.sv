// ---------------------------------------------------------------------------
// chopgen.sv  random-signed [+1,+1,-1,-1] chopper sequence
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module chopgen #(
  parameter logic [9:0] SEED = 10'h2A5
) (
  input  logic clk,
  input  logic rst_n,
  output logic ch
);

  // reset synchroniser
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire run_n = sync[1];

  // block sign from x^10 + x^7 + 1
  logic [9:0] lfsr;
  logic [1:0] phase;
  logic       sign;

  wire       feedback = lfsr[9] ^ lfsr[6];
  wire [1:0] next     = phase + 2'd1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      lfsr  <= SEED;
      phase <= 2'd0;
      sign  <= 1'b1;
      ch    <= 1'b1;
    end else begin
      phase <= next;
      if (next == 2'd0) begin
        lfsr <= {lfsr[8:0], feedback};
        sign <= lfsr[9];
        ch   <= lfsr[9];
      end else begin
        ch   <= sign ^ next[1];
      end
    end

endmodule
