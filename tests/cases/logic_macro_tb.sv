// Checkerboard stimulus testbench with edge log
`timescale 1ns/1ps

module logic_macro_tb;

  localparam int HALF = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  wire  [7:0]  q;
  wire  [20:0] out;

  doolim_macro_logic bench (
      .in ({clk, rst_n, q}),
      .out(out)
  );

  logic_memory memory (
      .clk      (clk),
      .ce       (out[19]),
      .we       (out[18]),
      .a        (out[17:13]),
      .d        (out[12:5]),
      .code     (out[4:2]),
      .threshold(4'd2),
      .q        (q)
  );

  always #HALF clk = ~clk;

  // Log the macro request after each edge
  initial begin
    #(4 * HALF + HALF / 2);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 100; edge_count++) begin
      @(posedge clk);
      #1;
      $display("edge %0d ce %b we %b a %0d d %02x code %0d ready %b fail %b q %02x",
               edge_count, out[19], out[18], out[17:13], out[12:5], out[4:2], out[1], out[0], q);
    end
    $finish;
  end

endmodule
