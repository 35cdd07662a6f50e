// Doolim macro, real-number model
`timescale 1ns/1ps

module doolim_model #(
    parameter PARAMS = "build/model/typical.params"
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    input  logic       CAL_REQ,
    input  logic       FORCE,
    input  logic [2:0] FORCE_CODE,
    output logic [7:0] Q,
    output logic       READY,
    output logic       CAL_FAIL,
    output logic [2:0] CODE
);

  logic       core_ce;
  logic       core_we;
  logic [4:0] core_a;
  logic [7:0] core_d;

  doolim_cal cal (
      .clk       (CLK),
      .rst_n     (RST_N),
      .user_ce   (CE),
      .user_we   (WE),
      .user_a    (A),
      .user_d    (D),
      .cal_req   (CAL_REQ),
      .force_en  (FORCE),
      .force_code(FORCE_CODE),
      .core_q    (Q),
      .core_ce   (core_ce),
      .core_we   (core_we),
      .core_a    (core_a),
      .core_d    (core_d),
      .ready     (READY),
      .cal_fail  (CAL_FAIL),
      .code      (CODE)
  );

  doolim_core #(.PARAMS(PARAMS)) core (
      .clk (CLK),
      .ce  (core_ce),
      .we  (core_we),
      .a   (core_a),
      .d   (core_d),
      .code(CODE),
      .q   (Q)
  );

endmodule
