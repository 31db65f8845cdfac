// Model IF output and gain drop against tone level at one code, in 1 dB steps
`timescale 1ns / 1ps

module tb_compression;

  logic [3:0] code = 4'd0;
  logic       det_rst = 1'b1;
  logic       clk = 1'b0;
  logic       cmp;

  rivtoll_model model (.code, .det_rst, .clk, .cmp);

  initial begin
    string params;
    int    probe_code;
    real   start_dbm, stop_dbm, small_dbm;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "compression: +params=FILE missing");
    if (!$value$plusargs("code=%d", probe_code)) $fatal(1, "compression: +code=N missing");
    if (probe_code < 0 || probe_code > 15) $fatal(1, "compression: code %0d out of range", probe_code);
    if (!$value$plusargs("start=%f", start_dbm)) start_dbm = -60.0;
    if (!$value$plusargs("stop=%f", stop_dbm)) stop_dbm = -25.0;
    small_dbm = start_dbm;
    model.load(params);

    $display("limit_mv = %0.4f", model.limit_mv);
    $display("gain_db = %0.4f", model.gain_db[probe_code]);
    for (real dbm = start_dbm; dbm <= stop_dbm + 1.0e-6; dbm += 1.0)
      $display("point %0.2f %0.6f %0.6f %0.6f", dbm, model.linear_if_mv(dbm, probe_code),
               model.if_mv(dbm, probe_code), model.compression_db(dbm, small_dbm, probe_code));
    $display("compression_db = %0.4f", model.compression_db(-31.5, small_dbm, probe_code));
    $finish;
  end

endmodule
