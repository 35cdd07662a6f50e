// Behavioural macro for calibration tests
`timescale 1ns/1ps

module logic_memory (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic [2:0] code,
    input  logic [3:0] threshold,
    output logic [7:0] q
);

  logic [7:0] words [0:31];
  logic [7:0] fill;

  // Fill every word, 00 unless +fill=HEX is given
  initial begin
    if (!$value$plusargs("fill=%h", fill)) fill = 8'h00;
    for (int i = 0; i < 32; i++) words[i] = fill;
    q = 8'h00;
  end

  // Access in the low half, read data held until the next read
  always @(negedge clk) begin
    if (ce && we) begin
      // Bit 0 of the guard word keeps its old value below the threshold code
      if (a == 5'd31 && {1'b0, code} < threshold)
        words[a] <= {d[7:1], words[a][0]};
      else
        words[a] <= d;
    end else if (ce) begin
      q <= words[a];
    end
  end

endmodule
