// Self-checking testbench of rivtoll_trim around the chain model
`timescale 1ns / 1ps

module tb_logic;

  localparam real PERIOD_NS = 12.5;
  localparam real UNIT = 0.045;
  localparam int TRIM_CYCLES = 16 * 15 + 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim_start = 1'b0;
  logic       scan_en = 1'b0;
  logic       scan_in = 1'b0;
  logic       code_load = 1'b0;
  logic       cmp;
  logic [3:0] code;
  logic       det_rst;
  logic       trim_done;
  logic       scan_out;

  int failures = 0;
  int misses = 0;
  int reset_unknowns = 0;

  always #(PERIOD_NS / 2) clk = ~clk;

  rivtoll_trim dut (
      .clk, .rst_n, .trim_start, .cmp, .scan_en, .scan_in, .code_load,
      .code, .det_rst, .trim_done, .scan_out
  );

  rivtoll_model model (.code, .det_rst, .clk, .cmp);

  // tank loss of a code against a peak, parallel resonance at the test frequency
  function automatic real tank_loss_db(input int c, input real peak, input real q);
    real k, x;
    k = 1.0 + UNIT * (c - peak);
    x = $sqrt(k) - 1.0 / $sqrt(k);
    return 10.0 * $log10(1.0 + (q * x) ** 2);
  endfunction

  task automatic cycles(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic fail(input string name, input string what);
    $display("FAIL %0s: %0s", name, what);
    failures++;
  endtask

  task automatic run_trim(output logic done);
    int n;
    @(negedge clk) trim_start = 1'b1;
    cycles(4);
    trim_start = 1'b0;
    n = 0;
    while (!trim_done && n < TRIM_CYCLES) begin
      cycles(1);
      n++;
    end
    done = trim_done;
  endtask

  task automatic scan_read(output logic [12:0] word);
    @(negedge clk) scan_en = 1'b0;
    cycles(1);
    scan_en = 1'b1;
    for (int i = 12; i >= 0; i--) begin
      #1 word[i] = scan_out;
      cycles(1);
    end
    scan_en = 1'b0;
  endtask

  // a host clocked from CLK changes its inputs 3 ns after a rising edge, the others at falling edges
  task automatic step(input logic host);
    if (host) begin
      @(posedge clk);
      #3;
    end else cycles(1);
  endtask

  // shift a word in, wait gap clock edges with SCAN_EN low, pulse CODE_LOAD
  task automatic scan_write(input logic [12:0] word, input int gap = 0, input logic host = 1'b0);
    if (!host) @(negedge clk);
    scan_en = 1'b1;
    for (int i = 12; i >= 0; i--) begin
      scan_in = word[i];
      step(host);
    end
    scan_en = 1'b0;
    scan_in = 1'b0;
    repeat (gap) step(host);
    code_load = 1'b1;
    step(host);
    code_load = 1'b0;
  endtask

  // reset, then a reload by a host clocked from CLK with gap edges before CODE_LOAD
  task automatic reload_case(input string name, input logic [12:0] stored, input int gap);
    logic [12:0] word;

    step(1'b1);
    rst_n = 1'b0;
    step(1'b1);
    rst_n = 1'b1;
    repeat (4) step(1'b1);
    if (code !== 4'd8) fail(name, "code not 8 after reset");

    scan_write(stored, gap, 1'b1);
    step(1'b1);

    scan_read(word);
    if (code !== stored[11:8] || word[12] !== stored[12])
      fail(name, $sformatf("code %0d valid %b after load, stored code %0d valid %b", code, word[12],
                           stored[11:8], stored[12]));
    else $display("PASS %0s: code %0d", name, code);
  endtask

  task automatic set_tank(input real peak, input real q, input real tone_db, input real wrong_ns,
                          input real latch_ns, input real noise_nv = 0.0);
    for (int c = 0; c < 16; c++) model.gain_db[c] = 30.0 - tank_loss_db(c, peak, q);
    model.trip_mv = 120.0;
    model.tau_ns = 10.0;
    model.limit_mv = 1.0e6;
    model.latch_ns = latch_ns > 0.0 ? latch_ns : 1.0;
    model.wrong_before_ns = wrong_ns;
    model.noise_nv = noise_nv;
    model.noise_mhz = 86.0;
    // tone_db above the trip at the continuous peak, where the gain is 30 dB
    model.tone_dbm = 30.0 + 10.0 * $log10(((model.trip_mv * 10.0 ** (tone_db / 20.0) /
                     10.0 ** (30.0 / 20.0)) / 1.0e3) ** 2 / 100.0);
  endtask

  function automatic logic listed_miss(input [8*40-1:0] name);
    int fd, n;
    reg [8*40-1:0] entry;
    listed_miss = 1'b0;
    fd = $fopen("tests/cases/logic_misses.txt", "r");
    if (fd == 0) $fatal(1, "tests/cases/logic_misses.txt missing");
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", entry);
      if (n == 1 && entry == name) listed_miss = 1'b1;
      n = $fgets(entry, fd);
    end
    $fclose(fd);
  endfunction

  // one window case: expected window, latched code, scan word and loss
  task automatic window_case(input [8*40-1:0] name, input real peak, input real q,
                             input real tone_db, input real wrong_ns, input real latch_ns,
                             input real noise_nv);
    logic done;
    logic [12:0] word;
    int first, last, best, expected;
    real loss;
    int errors;

    set_tank(peak, q, tone_db, wrong_ns, latch_ns, noise_nv);
    errors = failures;

    first = -1;
    last = -1;
    best = 0;
    for (int c = 0; c < 16; c++) begin
      if (tank_loss_db(c, peak, q) < tone_db) begin
        if (first < 0) first = c;
        last = c;
      end
      if (tank_loss_db(c, peak, q) < tank_loss_db(best, peak, q)) best = c;
    end
    if (first == 0 && last != 15) expected = (first + last) / 2;
    else expected = (first + last + 1) / 2;

    run_trim(done);
    if (!done) fail(name, "no TRIM_DONE");
    scan_read(word);

    if (code !== 4'(expected)) fail(name, $sformatf("code %0d, expected %0d", code, expected));
    if (word !== {1'b1, 4'(expected), 4'(first), 4'(last)})
      fail(name, $sformatf("scan word %b, expected valid %0d %0d %0d", word, expected, first, last));
    loss = tank_loss_db(int'(code), peak, q) - tank_loss_db(best, peak, q);
    if (loss > 1.0) fail(name, $sformatf("trim loss %0.2f dB", loss));

    if (failures != errors && listed_miss(name)) begin
      misses += failures - errors;
      failures = errors;
      $display("MISS %0s (listed)", name);
    end else if (failures == errors) begin
      $display("PASS %0s: window %0d..%0d, code %0d, loss %0.2f dB", name, first, last, code, loss);
    end
  endtask

  task automatic reset_test;
    logic [12:0] word;
    rst_n = 1'b0;
    cycles(3);
    reset_unknowns += $countbits({code, det_rst, trim_done, scan_out}, 1'bx, 1'bz);
    if (code !== 4'd8) fail("reset", "code not 8 in reset");
    rst_n = 1'b1;
    cycles(4);
    reset_unknowns += $countbits({code, det_rst, trim_done, scan_out}, 1'bx, 1'bz);
    if (code !== 4'd8 || trim_done !== 1'b0) fail("reset", "code or TRIM_DONE wrong after reset");
    scan_read(word);
    if (word !== {1'b0, 4'd8, 8'd0}) fail("reset", $sformatf("scan word %b after reset", word));
  endtask

  initial begin
    int fd, n;
    reg [8*40-1:0] name;
    real peak, q, tone_db, wrong_ns, latch_ns, noise_nv;
    logic done;
    logic [12:0] word, stored;

    reset_test();

    // window cases
    fd = $fopen("tests/cases/logic_cases.txt", "r");
    if (fd == 0) $fatal(1, "tests/cases/logic_cases.txt missing");
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f %f %f %f %f %f\n", name, peak, q, tone_db, wrong_ns, latch_ns, noise_nv);
      if (n == 7) window_case(name, peak, q, tone_db, wrong_ns, latch_ns, noise_nv);
      else if (n > 0) $fatal(1, "tests/cases/logic_cases.txt: unreadable line");
    end
    $fclose(fd);

    // no passing code
    set_tank(7.3, 10.0, -10.0, 0.0, 0.0);
    run_trim(done);
    scan_read(word);
    if (code !== 4'd8 || word[12] !== 1'b0) fail("no_window", "code not 8 or valid set");
    else $display("PASS no_window");

    // restart during a trim gives the result of a clean trim
    set_tank(7.3, 10.0, 3.0, 0.0, 0.0);
    run_trim(done);
    scan_read(stored);
    @(negedge clk) trim_start = 1'b1;
    cycles(4);
    trim_start = 1'b0;
    cycles(5 * 15);
    run_trim(done);
    scan_read(word);
    if (!done || word !== stored || code !== stored[11:8])
      fail("restart", $sformatf("word %b, clean trim %b", word, stored));
    else $display("PASS restart");

    // reset loses the code, the host loads it back through the scan chain
    set_tank(4.0, 10.0, 3.0, 0.0, 0.0);
    run_trim(done);
    scan_read(stored);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(3);
    if (code !== 4'd8) fail("reload", "code not 8 after reset");
    scan_write(stored);
    cycles(1);
    scan_read(word);
    if (code !== stored[11:8] || word[12:8] !== stored[12:8])
      fail("reload", $sformatf("code %0d after load, stored %0d", code, stored[11:8]));
    else $display("PASS reload: code %0d", code);

    // a host that lets CLK edges pass between SCAN_EN falling and CODE_LOAD
    set_tank(5.0, 10.0, 3.0, 0.0, 0.0);
    run_trim(done);
    scan_read(stored);
    if (!stored[12] || stored[11:8] == 4'd8) fail("reload_word", $sformatf("trim gave %b", stored));
    reload_case("reload_gap0", stored, 0);
    reload_case("reload_gap1", stored, 1);
    reload_case("reload_gap3", stored, 3);
    reload_case("reload_gap20", stored, 20);

    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
