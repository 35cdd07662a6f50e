// Power bench user stimulus
`timescale 1ns/1ps

module doolim_power_stim (
    input  [9:0]  in,
    output [16:0] out
);

  localparam logic [15:0] WINDOW_SEED = 16'hACE1;
  localparam logic [15:0] FILL_SEED = 16'h1D0F;
  localparam int SLOTS = 32;
  localparam int ACCESSES = 16;
  localparam int READS = 8;

  wire       clk   = in[9];
  wire       ready = in[8];
  wire [7:0] q     = in[7:0];

  logic       user_ce = 1'b0;
  logic       user_we = 1'b0;
  logic [4:0] user_a = 5'd0;
  logic [7:0] user_d = 8'd0;
  logic       window = 1'b0;
  logic       done = 1'b0;

  logic [15:0] lfsr = WINDOW_SEED;
  logic [15:0] fill_lfsr = FILL_SEED;
  int          slot = 0;
  int          accesses_left = ACCESSES;
  int          reads_left = READS;
  int          writes_left = ACCESSES - READS;

  logic        needed [0:31];
  int          fill_word = 32;
  logic [7:0]  shadow [0:31];
  logic        read_pending = 1'b0;
  logic [7:0]  expected = 8'd0;
  int          mismatches = 0;
  int          tail = 0;

  assign out = {done, user_ce, user_we, user_a, user_d, window};

  // Step a Galois LFSR, taps 16 14 13 11
  function automatic logic [15:0] next_of(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  function automatic int next_needed(input int from);
    for (int word = from; word < 32; word++)
      if (needed[word]) return word;
    return 32;
  endfunction

  // Draw the window ahead. Only the words that it reads before writing them
  // are filled, which saves most of the 32 fill cycles of a full write.
  initial begin
    logic [15:0] draw;
    int          left, reads, writes;
    logic        written [0:31];
    draw = WINDOW_SEED;
    left = ACCESSES;
    reads = READS;
    writes = ACCESSES - READS;
    for (int word = 0; word < 32; word++) begin
      needed[word] = 1'b0;
      written[word] = 1'b0;
    end
    for (int index = 0; index < SLOTS; index++) begin
      if (int'(draw) % (SLOTS - index) < left) begin
        if (int'(next_of(draw)) % (reads + writes) < reads) begin
          if (!written[draw[12:8]]) needed[draw[12:8]] = 1'b1;
          reads--;
        end else begin
          written[draw[12:8]] = 1'b1;
          writes--;
        end
        left--;
      end
      draw = next_of(next_of(draw));
    end
    fill_word = next_needed(0);
  end

  // Fill, then a 32-cycle window at half activity
  // The macro performs each request one cycle after the stimulus drives it,
  // behind the register stage of doolim_cal.
  always @(posedge clk) begin
    if (ready && fill_word < 32) begin
      user_ce <= 1'b1;
      user_we <= 1'b1;
      user_a  <= 5'(fill_word);
      user_d  <= fill_lfsr[7:0];
      shadow[fill_word] <= fill_lfsr[7:0];
      fill_lfsr <= next_of(fill_lfsr);
      fill_word <= next_needed(fill_word + 1);
    end else if (ready && slot < SLOTS) begin
      window <= 1'b1;
      // Draw the access and read slots so the totals come out exact
      if (int'(lfsr) % (SLOTS - slot) < accesses_left) begin
        user_ce <= 1'b1;
        user_a  <= lfsr[12:8];
        user_d  <= lfsr[7:0];
        if (int'(next_of(lfsr)) % (reads_left + writes_left) < reads_left) begin
          user_we    <= 1'b0;
          reads_left <= reads_left - 1;
        end else begin
          user_we     <= 1'b1;
          writes_left <= writes_left - 1;
          shadow[lfsr[12:8]] <= lfsr[7:0];
        end
        accesses_left <= accesses_left - 1;
      end else begin
        user_ce <= 1'b0;
        user_we <= 1'b0;
      end
      lfsr <= next_of(next_of(lfsr));
      slot <= slot + 1;
    end else if (ready) begin
      user_ce <= 1'b0;
      user_we <= 1'b0;
      window  <= 1'b0;
    end
  end

  // Check read data at the second edge after the request, and raise done
  // once the last request's data has been sampled
  always @(posedge clk) begin
    read_pending <= user_ce && !user_we;
    expected     <= shadow[user_a];
    if (read_pending && q !== expected) mismatches <= mismatches + 1;
    if (slot == SLOTS && tail < 4) tail <= tail + 1;
    if (tail == 3) $display("power_stim: window done, %0d read mismatches", mismatches);
    if (tail == 3) done <= 1'b1;
  end

endmodule
