// Power bench user stimulus
`timescale 1ns/1ps

module doolim_power_stim (
    input  [9:0]  in,
    output [15:0] out
);

  wire       clk   = in[9];
  wire       ready = in[8];
  wire [7:0] q     = in[7:0];

  logic       user_ce = 1'b0;
  logic       user_we = 1'b0;
  logic [4:0] user_a = 5'd0;
  logic [7:0] user_d = 8'd0;
  logic       window = 1'b0;

  logic [15:0] lfsr = 16'hACE1;
  int          cycle = 0;
  int          accesses_left = 16;
  int          reads_left = 8;
  int          writes_left = 8;

  logic [7:0]  shadow [0:31];
  logic        read_pending = 1'b0;
  logic [7:0]  expected = 8'd0;
  int          mismatches = 0;
  int          tail = 0;

  assign out = {user_ce, user_we, user_a, user_d, window};

  // Step a Galois LFSR, taps 16 14 13 11
  function automatic logic [15:0] next_of(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  // Fill, then a 32-cycle window at half activity
  // The macro performs each request one cycle after the stimulus drives it,
  // behind the register stage of doolim_cal.
  always @(posedge clk) begin
    if (ready && cycle < 32) begin
      user_ce <= 1'b1;
      user_we <= 1'b1;
      user_a  <= 5'(cycle);
      user_d  <= lfsr[7:0];
      shadow[cycle] <= lfsr[7:0];
      lfsr    <= next_of(lfsr);
      cycle   <= cycle + 1;
    end else if (ready && cycle < 64) begin
      window <= 1'b1;
      // Draw the access and read slots so the totals come out exact
      if (int'(lfsr) % (64 - cycle) < accesses_left) begin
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
      lfsr  <= next_of(next_of(lfsr));
      cycle <= cycle + 1;
    end else if (ready) begin
      user_ce <= 1'b0;
      user_we <= 1'b0;
      window  <= 1'b0;
    end
  end

  // Check read data at the second edge after the request
  always @(posedge clk) begin
    read_pending <= user_ce && !user_we;
    expected     <= shadow[user_a];
    if (read_pending && q !== expected) mismatches <= mismatches + 1;
    if (cycle == 64) tail <= tail + 1;
    if (tail == 3) $display("power_stim: window done, %0d read mismatches", mismatches);
  end

endmodule
