// Doolim boost calibration
`timescale 1ns/1ps

module doolim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       user_ce,
    input  logic       user_we,
    input  logic [4:0] user_a,
    input  logic [7:0] user_d,
    input  logic [7:0] core_q,
    output logic       core_ce,
    output logic       core_we,
    output logic [4:0] core_a,
    output logic [7:0] core_d,
    output logic       ready,
    output logic       cal_fail,
    output logic [2:0] code
);

  localparam logic [4:0] GUARD_WORD = 5'd31;
  localparam logic [2:0] TOP_CODE = 3'd7;

  // Search steps, named by the access the next edge drives
  typedef enum logic [1:0] {
    CHECK      = 2'd0,
    READ_ZERO  = 2'd1,
    WRITE_ONES = 2'd2,
    READ_ONES  = 2'd3
  } step_t;

  step_t step;
  logic  zero_match;
  logic  code_pass;

  assign code_pass = zero_match && (core_q == 8'hFF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      core_ce    <= 1'b0;
      core_we    <= 1'b0;
      core_a     <= 5'd0;
      core_d     <= 8'h00;
      code       <= 3'd0;
      ready      <= 1'b0;
      cal_fail   <= 1'b0;
      step       <= CHECK;
      zero_match <= 1'b0;
    end else if (ready) begin
      // Pass user requests through one register stage
      core_ce <= user_ce;
      core_we <= user_we;
      core_a  <= user_a;
      core_d  <= user_d;
    end else begin
      case (step)
        READ_ZERO: begin
          core_we <= 1'b0;
          step    <= WRITE_ONES;
        end

        WRITE_ONES: begin
          core_we    <= 1'b1;
          core_d     <= 8'hFF;
          zero_match <= (core_q == 8'h00);
          step       <= READ_ONES;
        end

        READ_ONES: begin
          core_we <= 1'b0;
          step    <= CHECK;
        end

        CHECK: begin
          // core_ce is low only at the first CHECK after reset, which starts
          // code 0 without a result to judge.
          if (core_ce && (code_pass || code == TOP_CODE)) begin
            core_ce  <= 1'b0;
            core_we  <= 1'b0;
            ready    <= 1'b1;
            cal_fail <= (code == TOP_CODE);
            if (code != TOP_CODE) code <= code + 3'd1;
          end else begin
            core_ce <= 1'b1;
            core_we <= 1'b1;
            core_a  <= GUARD_WORD;
            core_d  <= 8'h00;
            if (core_ce) code <= code + 3'd1;
            step <= READ_ZERO;
          end
        end
      endcase
    end
  end

endmodule
