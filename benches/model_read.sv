// Read access of the core model
`timescale 1ns/1ps

module doolim_model_read;

  logic       clk = 1'b1;
  logic       ce = 1'b0;
  logic [7:0] q;
  realtime    edge_at;
  realtime    q_at;

  doolim_core core (
      .clk (clk),
      .ce  (ce),
      .we  (1'b0),
      .a   (5'd0),
      .d   (8'h00),
      .code(3'd0),
      .q   (q)
  );

  // Store FF in word 0, then read it at one falling edge
  initial begin
    #1;
    core.memory[0] = 8'hFF;
    ce = 1'b1;
    #999;
    clk = 1'b0;
    edge_at = $realtime;
    #2000;
    clk = 1'b1;
    #10;
    if (q !== 8'hFF) $fatal(1, "model read returned %h, not FF", q);
    $display("model_access_ns = %.3f", q_at - edge_at);
    $finish;
  end

  always @(q) if (q === 8'hFF) q_at = $realtime;

endmodule
