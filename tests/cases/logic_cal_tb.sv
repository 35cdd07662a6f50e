// Calibration logic testbench with edge log
`timescale 1ns/1ps

module logic_cal_tb;

  localparam int HALF = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       user_ce = 1'b0;
  logic       user_we = 1'b0;
  logic [4:0] user_a = 5'd0;
  logic [7:0] user_d = 8'd0;
  logic [3:0] threshold;
  wire  [7:0] core_q;
  wire        core_ce, core_we, ready, cal_fail;
  wire  [4:0] core_a;
  wire  [7:0] core_d;
  wire  [2:0] code;

  int          edges;
  int          restart_edge;
  int          restart_threshold;
  int          value;
  logic [15:0] lfsr = 16'h1D2B;
  int          request = 0;
  bit          noise;
  bit          readback;

  doolim_cal dut (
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

  logic_memory memory (
      .clk      (clk),
      .ce       (core_ce),
      .we       (core_we),
      .a        (core_a),
      .d        (core_d),
      .code     (code),
      .threshold(threshold),
      .q        (core_q)
  );

  always #HALF clk = ~clk;

  // Read the scenario
  initial begin
    if (!$value$plusargs("threshold=%d", value)) value = 0;
    threshold = 4'(value);
    if (!$value$plusargs("edges=%d", edges)) edges = 40;
    if (!$value$plusargs("restart_edge=%d", restart_edge)) restart_edge = 0;
    if (!$value$plusargs("restart_threshold=%d", restart_threshold)) restart_threshold = value;
    noise = $test$plusargs("noise");
    readback = $test$plusargs("readback");
  end

  // Release reset in the low half before the first edge
  initial begin
    #(4 * HALF + HALF / 2);
    rst_n = 1'b1;
  end

  // Pull reset in a high half and release it in the next low half
  initial begin
    @(posedge rst_n);
    if (restart_edge > 0) begin
      repeat (restart_edge) @(posedge clk);
      #(HALF / 2);
      rst_n = 1'b0;
      #1;
      $display("reset ce %b we %b a %0d d %02x code %0d ready %b fail %b",
               core_ce, core_we, core_a, core_d, code, ready, cal_fail);
      threshold = 4'(restart_threshold);
      @(negedge clk);
      #(HALF / 2);
      rst_n = 1'b1;
    end
  end

  // Log each edge, then drive the next request
  initial begin
    @(posedge rst_n);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      logic       seen_ce, seen_we, seen_ready;
      logic [4:0] seen_a;
      logic [7:0] seen_d, seen_q;

      @(posedge clk);
      seen_ce = user_ce;
      seen_we = user_we;
      seen_a = user_a;
      seen_d = user_d;
      seen_q = core_q;
      seen_ready = ready;
      #1;
      $display("edge %0d uce %b uwe %b ua %0d ud %02x q %02x ce %b we %b a %0d d %02x code %0d ready %b fail %b",
               edge_count, seen_ce, seen_we, seen_a, seen_d, seen_q,
               core_ce, core_we, core_a, core_d, code, ready, cal_fail);

      if (noise) begin
        lfsr = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
        user_ce = lfsr[0] | lfsr[1];
        user_we = lfsr[2];
        user_a = lfsr[7:3];
        user_d = lfsr[15:8];
      end else if (readback && seen_ready) begin
        case (request)
          0: {user_ce, user_we, user_a, user_d} = {2'b11, 5'd3, 8'hA5};
          1: {user_ce, user_we, user_a, user_d} = {2'b11, 5'd4, 8'h5A};
          2: {user_ce, user_we, user_a, user_d} = {2'b11, 5'd5, 8'hC3};
          3: {user_ce, user_we, user_a, user_d} = {2'b10, 5'd3, 8'h00};
          4: {user_ce, user_we, user_a, user_d} = {2'b10, 5'd4, 8'h00};
          5: {user_ce, user_we, user_a, user_d} = {2'b10, 5'd5, 8'h00};
          6: {user_ce, user_we, user_a, user_d} = {2'b10, 5'd3, 8'h00};
          7: {user_ce, user_we, user_a, user_d} = {2'b10, 5'd31, 8'h00};
          default: {user_ce, user_we} = 2'b00;
        endcase
        request++;
      end
    end
    $display("done");
    $finish;
  end

endmodule
