// Calibration logic reset test
`timescale 1ns/1ps

module logic_reset;

  localparam int HALF = 2000;
  localparam int CYCLES = 700;
  localparam int SAMPLE = 50;
  localparam int REPORTS = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       user_ce = 1'b0;
  logic       user_we = 1'b0;
  logic [4:0] user_a = 5'd0;
  logic [7:0] user_d = 8'h00;
  logic       cal_req = 1'b0;
  logic       force_en = 1'b0;
  logic [2:0] force_code = 3'd0;
  logic [7:0] core_q = 8'h00;
  wire        core_ce;
  wire        core_we;
  wire  [4:0] core_a;
  wire  [7:0] core_d;
  wire        ready;
  wire        cal_fail;
  wire  [2:0] code;

  logic [15:0] lfsr = 16'h7A3D;
  logic [7:0]  words [32];
  bit          armed = 1'b0;
  int          samples = 0;
  int          unknowns = 0;
  int          resets = 0;
  int          locks = 0;
  int          failed_locks = 0;
  int          requests = 0;
  bit          hold_force = 1'b0;
  int          cycles = 0;

  doolim_cal dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .user_ce   (user_ce),
      .user_we   (user_we),
      .user_a    (user_a),
      .user_d    (user_d),
      .cal_req   (cal_req),
      .force_en  (force_en),
      .force_code(force_code),
      .core_q    (core_q),
      .core_ce   (core_ce),
      .core_we   (core_we),
      .core_a    (core_a),
      .core_d    (core_d),
      .ready     (ready),
      .cal_fail  (cal_fail),
      .code      (code)
  );

  always #HALF clk = ~clk;

  function automatic logic [15:0] next_of(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  // Drive every input in the middle of each high half, from a seeded LFSR
  always @(posedge clk) begin
    #(HALF / 2);
    lfsr = next_of(lfsr);
    user_ce = lfsr[0];
    user_we = lfsr[1];
    user_a = lfsr[6:2];
    user_d = lfsr[14:7];
    cal_req = (lfsr[15:12] == 4'd0);
    lfsr = next_of(lfsr);
    force_en = hold_force || (lfsr[3:0] == 4'd5);
    force_code = lfsr[6:4];
  end

  // Answer the core bus as a memory of known words that drops one write in eight, and
  // every write in one stretch of 100 cycles out of three, so that searches pass and fail
  initial foreach (words[word]) words[word] = 8'(word * 29 + 7);

  always @(negedge clk) begin
    cycles++;
    lfsr = next_of(lfsr);
    if (core_ce === 1'b1 && (^{core_we, core_a, core_d}) !== 1'bx) begin
      if (core_we && lfsr[2:0] != 3'd0 && (cycles / 100) % 3 != 2) words[core_a] = core_d;
      else if (!core_we) core_q = words[core_a];
    end
  end

  // Count outputs that are x or z from the first reset on. Icarus gives $isunknown of a
  // concatenation as 1, so the reduction XOR, which is x for any x or z bit, is used instead.
  task automatic sample(input string when);
    samples++;
    if ((^{core_ce, core_we, core_a, core_d, ready, cal_fail, code}) === 1'bx) begin
      unknowns++;
      if (unknowns <= REPORTS)
        $display("logic_reset: unknown output at a %s at %0d ns: ce %b we %b a %b d %b ready %b cal_fail %b code %b",
                 when, $time, core_ce, core_we, core_a, core_d, ready, cal_fail, code);
    end
  endtask

  // Sample off the 50 ns grid of the clock and input edges, and 1 ns after each output change
  initial begin
    #7;
    forever begin
      #(SAMPLE);
      if (armed) sample("sample");
    end
  end

  always @(core_ce, core_we, core_a, core_d, ready, cal_fail, code) begin
    #1;
    if (armed) sample("change");
  end

  // Tally what the run went through
  always @(posedge clk) begin
    if (armed && ready && cal_req) requests++;
  end

  always @(posedge ready) begin
    if (armed) begin
      locks++;
      #1;
      if (cal_fail) failed_locks++;
    end
  end

  // Pull reset at a given time after a rising edge, for a given time
  task automatic pulse_reset(input int after_edge, input int width);
    @(posedge clk);
    #(after_edge);
    rst_n = 1'b0;
    resets++;
    $display("logic_reset: reset %0d asserted at %0d ns for %0d ns", resets, $time, width);
    #1;
    armed = 1'b1;
    #(width - 1);
    rst_n = 1'b1;
  endtask

  initial begin
    // Let the flops of a netlist start unknown, then reset them at a falling edge
    repeat (3) @(posedge clk);
    pulse_reset(HALF, 5 * HALF / 2);
    repeat (20) @(posedge clk);

    // Reset inside a search, released in a high half
    pulse_reset(HALF / 2, 2 * HALF);
    repeat (60) @(posedge clk);

    // A pulse of 10 ns in a low half
    pulse_reset(HALF + HALF / 2, 11);
    repeat (100) @(posedge clk);

    // Release with FORCE held high
    hold_force = 1'b1;
    pulse_reset(HALF / 4, 3 * HALF);
    repeat (10) @(posedge clk);
    hold_force = 1'b0;
    repeat (150) @(posedge clk);

    // Reset at a rising edge, released in a low half
    pulse_reset(0, 7 * HALF / 2);
    repeat (300) @(posedge clk);

    $display("logic_reset: %0d resets, %0d locks of which %0d with CAL_FAIL, %0d CAL_REQ edges with READY high",
             resets, locks, failed_locks, requests);
    $display("logic_reset: %0d samples of the outputs after the first reset", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(longint'(2 * HALF) * (CYCLES + 100));
    $fatal(1, "logic_reset: no end after %0d cycles", CYCLES + 100);
  end

endmodule
