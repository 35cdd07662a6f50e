// Doolim boost calibration
`timescale 1ns/1ps

module doolim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       user_ce,
    input  logic       user_we,
    input  logic [4:0] user_a,
    input  logic [7:0] user_d,
    input  logic       cal_req,
    input  logic       force_en,
    input  logic [2:0] force_code,
    input  logic [7:0] core_q,
    output logic       core_ce,
    output logic       core_we,
    output logic [4:0] core_a,
    output logic [7:0] core_d,
    output logic       ready,
    output logic       cal_fail,
    output logic [2:0] code
);

  localparam logic [4:0] SPARE_WORD = 5'd30;
  localparam logic [4:0] GUARD_WORD = 5'd31;
  localparam logic [2:0] TOP_CODE = 3'd7;

  // Adjacent bits of word 31 sit in adjacent bit pairs, so 55 is a checkerboard along row 15
  localparam logic [7:0] CHECKER = 8'h55;
  localparam logic [7:0] INVERSE = 8'hAA;

  // Steps, named by what the next edge does
  typedef enum logic [3:0] {
    START         = 4'd0,
    READ_CHECKER  = 4'd1,
    WRITE_INVERSE = 4'd2,
    READ_INVERSE  = 4'd3,
    JUDGE         = 4'd4,
    READ_SPARE    = 4'd5,
    READ_GUARD    = 4'd6,
    SEARCH        = 4'd7,
    RESTORE_GUARD = 4'd8
  } step_t;

  step_t      step;
  logic       checker_match;
  logic       code_pass;
  logic       restore;
  logic [7:0] saved_spare;
  logic [7:0] saved_guard;

  assign code_pass = checker_match && (core_q == INVERSE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      core_ce       <= 1'b0;
      core_we       <= 1'b0;
      core_a        <= 5'd0;
      core_d        <= 8'h00;
      code          <= 3'd0;
      ready         <= 1'b0;
      cal_fail      <= 1'b0;
      step          <= START;
      checker_match <= 1'b0;
      restore       <= 1'b0;
      saved_spare   <= 8'h00;
      saved_guard   <= 8'h00;
    end else if (ready) begin
      // Pass user requests through one register stage
      core_ce <= user_ce;
      core_we <= user_we;
      core_a  <= user_a;
      core_d  <= user_d;

      // A forced request only loads the code. Otherwise save row 15 and search,
      // after the user request of this edge.
      if (cal_req && force_en) begin
        code     <= force_code;
        cal_fail <= 1'b0;
      end else if (cal_req) begin
        ready    <= 1'b0;
        cal_fail <= 1'b0;
        restore  <= 1'b1;
        step     <= READ_SPARE;
      end
    end else begin
      case (step)
        START: begin
          if (force_en) begin
            code  <= force_code;
            ready <= 1'b1;
          end else begin
            core_ce <= 1'b1;
            core_we <= 1'b1;
            core_a  <= GUARD_WORD;
            core_d  <= CHECKER;
            step    <= READ_CHECKER;
          end
        end

        READ_CHECKER: begin
          core_we <= 1'b0;
          step    <= WRITE_INVERSE;
        end

        WRITE_INVERSE: begin
          core_we       <= 1'b1;
          core_d        <= INVERSE;
          checker_match <= (core_q == CHECKER);
          step          <= READ_INVERSE;
        end

        READ_INVERSE: begin
          core_we <= 1'b0;
          step    <= JUDGE;
        end

        JUDGE: begin
          if (code_pass || code == TOP_CODE) begin
            cal_fail <= (code == TOP_CODE);
            if (code != TOP_CODE) code <= code + 3'd1;

            // Write word 30 back under the new code, or end
            if (restore) begin
              core_we <= 1'b1;
              core_a  <= SPARE_WORD;
              core_d  <= saved_spare;
              step    <= RESTORE_GUARD;
            end else begin
              core_ce <= 1'b0;
              core_we <= 1'b0;
              ready   <= 1'b1;
            end
          end else begin
            core_we <= 1'b1;
            core_d  <= CHECKER;
            code    <= code + 3'd1;
            step    <= READ_CHECKER;
          end
        end

        // Recalibration: Q of each save read is taken one edge after its request
        READ_SPARE: begin
          core_ce <= 1'b1;
          core_we <= 1'b0;
          core_a  <= SPARE_WORD;
          step    <= READ_GUARD;
        end

        READ_GUARD: begin
          saved_spare <= core_q;
          core_a      <= GUARD_WORD;
          step        <= SEARCH;
        end

        SEARCH: begin
          saved_guard <= core_q;
          code        <= 3'd0;
          core_we     <= 1'b1;
          core_d      <= CHECKER;
          step        <= READ_CHECKER;
        end

        RESTORE_GUARD: begin
          core_a  <= GUARD_WORD;
          core_d  <= saved_guard;
          restore <= 1'b0;
          ready   <= 1'b1;
        end

        default: step <= START;
      endcase
    end
  end

endmodule
