// Datasheet tone search and trim, through rivtoll_trim and the chain model
`timescale 1ns / 1ps

module tb_search;

  localparam real PERIOD_NS = 12.5;
  localparam int TRIM_CYCLES = 16 * 15 + 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       scan_en = 1'b0;
  logic       cmp;
  logic [3:0] code;
  logic       det_rst;
  logic       trim_done;
  logic       scan_out;

  always #(PERIOD_NS / 2) clk = ~clk;

  rivtoll_trim dut (
      .clk, .rst_n, .trim_start, .cmp, .scan_en, .scan_in(1'b0), .code_load(1'b0),
      .code, .det_rst, .trim_done, .scan_out
  );

  rivtoll_model model (.code, .det_rst, .clk, .cmp);

  task automatic trim(output logic [12:0] word);
    int n;
    @(negedge clk) trim_start = 1'b1;
    repeat (4) @(negedge clk);
    trim_start = 1'b0;
    n = 0;
    while (!trim_done && n < TRIM_CYCLES) begin
      @(negedge clk);
      n++;
    end
    if (!trim_done) $fatal(1, "search: no TRIM_DONE");
    @(negedge clk);
    scan_en = 1'b1;
    for (int i = 12; i >= 0; i--) begin
      #1 word[i] = scan_out;
      @(negedge clk);
    end
    scan_en = 1'b0;
  endtask

  initial begin
    string params;
    real start_dbm, stop_dbm;
    logic [12:0] word;
    int best;
    real probe_dbm;
    int probe_code;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "search: +params=FILE missing");
    if (!$value$plusargs("start=%f", start_dbm)) start_dbm = -90.0;
    stop_dbm = -10.0;
    model.load(params);

    // model gain at one tone and code only
    if ($value$plusargs("probe_dbm=%f", probe_dbm) && $value$plusargs("probe_code=%d", probe_code)) begin
      $display("model_gain_db = %0.4f",
               20.0 * $log10(model.if_mv(probe_dbm, probe_code) / model.available_mv(probe_dbm)));
      $finish;
    end

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // raise the tone in 1 dB steps until a trim finds a window, then 2.5 dB more
    model.tone_dbm = start_dbm;
    trim(word);
    while (!word[12] && model.tone_dbm < stop_dbm) begin
      model.tone_dbm += 1.0;
      trim(word);
    end
    if (!word[12]) $fatal(1, "search: no window up to %0.1f dBm", stop_dbm);
    $display("first_window_dbm = %0.2f", model.tone_dbm);

    // the first window comes 0 to 1 dB over the trip, so 2.5 dB puts the tone 2.5 to 3.5 dB over
    model.tone_dbm += 2.5;
    trim(word);
    $display("tone_dbm = %0.2f", model.tone_dbm);
    $display("valid = %0d", word[12]);
    $display("code = %0d", word[11:8]);
    $display("first = %0d", word[7:4]);
    $display("last = %0d", word[3:0]);
    best = 0;
    for (int c = 1; c < 16; c++) if (model.gain_db[c] > model.gain_db[best]) best = c;
    $display("best = %0d", best);
    $display("tone_margin_db = %0.3f", 20.0 * $log10(model.if_mv(model.tone_dbm, best) / model.trip_mv));
    $display("compression_db = %0.3f", model.compression_db(-31.5, -60.0, word[11:8]));
    $display("noise_mv = %0.4f", model.noise_rms_mv(best));
    $finish;
  end

endmodule
