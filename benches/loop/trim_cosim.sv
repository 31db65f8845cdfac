// rivtoll_trim with scalar ports, for ngspice's d_cosim
`timescale 1ns / 1ps

module trim_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic trim_start,
    input  logic cmp,
    input  logic scan_en,
    input  logic scan_in,
    input  logic code_load,
    output logic code3,
    output logic code2,
    output logic code1,
    output logic code0,
    output logic det_rst,
    output logic trim_done,
    output logic scan_out
);

  logic [3:0] code;

  rivtoll_trim trim (
      .clk, .rst_n, .trim_start, .cmp, .scan_en, .scan_in, .code_load,
      .code, .det_rst, .trim_done, .scan_out
  );

  assign {code3, code2, code1, code0} = code;

endmodule
