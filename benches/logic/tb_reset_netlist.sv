// Reset test of a gate-level rivtoll_trim, as tb_logic runs it on the RTL
`timescale 1ns / 1ps

module tb_reset_netlist;

  localparam real PERIOD_NS = 12.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       cmp = 1'b0;
  logic       scan_en = 1'b0;
  logic       scan_in = 1'b0;
  logic       code_load = 1'b0;
  logic [3:0] code;
  logic       det_rst;
  logic       trim_done;
  logic       scan_out;

  int failures = 0;
  int unknowns = 0;

  always #(PERIOD_NS / 2) clk = ~clk;

  rivtoll_trim dut (
      .clk, .rst_n, .trim_start, .cmp, .scan_en, .scan_in, .code_load,
      .code, .det_rst, .trim_done, .scan_out
  );

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic check(input string when);
    int count;
    count = $countbits({code, det_rst, trim_done, scan_out}, 1'bx, 1'bz);
    unknowns += count;
    $display("%0s: code %b det_rst %b trim_done %b scan_out %b", when, code, det_rst, trim_done,
             scan_out);
    if (code !== 4'd8) begin
      $display("FAIL %0s: code not 8", when);
      failures++;
    end
    if (trim_done !== 1'b0) begin
      $display("FAIL %0s: trim_done not 0", when);
      failures++;
    end
  endtask

  initial begin
    cycles(3);
    check("in reset");
    rst_n = 1'b1;
    cycles(4);
    check("after reset");
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
