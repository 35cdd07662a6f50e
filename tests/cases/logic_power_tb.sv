// Power stimulus testbench with edge log
`timescale 1ns/1ps

module logic_power_tb;

  localparam int HALF = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  wire  [7:0] core_q;
  wire        core_ce, core_we, ready, cal_fail;
  wire  [4:0] core_a;
  wire  [7:0] core_d;
  wire  [2:0] code;
  wire  [16:0] stim;

  doolim_power_stim stimulus (
      .in ({clk, ready, core_q}),
      .out(stim)
  );

  doolim_cal dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .user_ce   (stim[15]),
      .user_we   (stim[14]),
      .user_a    (stim[13:9]),
      .user_d    (stim[8:1]),
      .cal_req   (1'b0),
      .force_en  (1'b0),
      .force_code(3'd0),
      .core_q    (core_q),
      .core_ce   (core_ce),
      .core_we   (core_we),
      .core_a    (core_a),
      .core_d    (core_d),
      .ready     (ready),
      .cal_fail  (cal_fail),
      .code      (code)
  );

  logic_memory memory (
      .clk      (clk),
      .ce       (core_ce),
      .we       (core_we),
      .a        (core_a),
      .d        (core_d),
      .code     (code),
      .threshold(4'd1),
      .q        (core_q)
  );

  always #HALF clk = ~clk;

  // Log the stimulus seen at each edge after reset
  initial begin
    #(4 * HALF + HALF / 2);
    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= 90; edge_count++) begin
      @(posedge clk);
      $display("edge %0d ready %b window %b uce %b uwe %b ua %0d ud %02x q %02x done %b",
               edge_count, ready, stim[0], stim[15], stim[14], stim[13:9], stim[8:1], core_q, stim[16]);
    end
    $finish;
  end

endmodule
