// Calibration logic with checkerboard stimulus
`timescale 1ns/1ps

module doolim_macro_logic (
    input  [9:0]  in,
    output [20:0] out
);

  wire       clk   = in[9];
  wire       rst_n = in[8];
  wire [7:0] core_q = in[7:0];

  wire       core_ce, core_we, ready, cal_fail;
  wire [4:0] core_a;
  wire [7:0] core_d;
  wire [2:0] code;

  logic       user_ce = 1'b0;
  logic       user_we = 1'b0;
  logic [4:0] user_a = 5'd0;
  logic [7:0] user_d = 8'd0;
  int         request = 0;
  logic       done = 1'b0;

  doolim_cal cal (
      .clk       (clk),
      .rst_n     (rst_n),
      .user_ce   (user_ce),
      .user_we   (user_we),
      .user_a    (user_a),
      .user_d    (user_d),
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

  assign out = {done, core_ce, core_we, core_a, core_d, code, ready, cal_fail};

  // Column 15 top to bottom, then row 15
  function automatic logic [4:0] word_of(input int index);
    if (index < 15) return 5'(2 * index + 1);
    return 5'(index + 15);
  endfunction

  // Every bit of word w holds (row + a0) mod 2, the parity of w[1] and w[0]
  function automatic logic [7:0] checker_of(input logic [4:0] word);
    return (word[1] ^ word[0]) ? 8'hFF : 8'h00;
  endfunction

  // Issue one request a cycle once ready is seen. Raise done three idle
  // cycles after the last one, once its read data has been sampled, so
  // that the analog run can stop there.
  always @(posedge clk) begin
    if (ready && request < 68) begin
      user_ce <= 1'b1;
      user_we <= (request % 34) < 17;
      user_a  <= word_of(request % 17);
      user_d  <= checker_of(word_of(request % 17)) ^ (request < 34 ? 8'h00 : 8'hFF);
      request <= request + 1;
    end else if (ready) begin
      user_ce <= 1'b0;
      user_we <= 1'b0;
      if (request < 71) request <= request + 1;
      else done <= 1'b1;
    end
  end

endmodule
