// Real-number model of the rivtoll chain, enough for the trim search. The IF amplitude is
// the tone's available voltage times the conversion gain of the present code, bent by a
// soft limit, and the envelope detector approaches it with first-order settling after each
// reset. The comparator decides on every rising clock edge and its set-reset latch shows
// the decision a little later. Gains, trip level, settling and limit come from transistor
// runs at the same corner, through a parameter file.
`timescale 1ns / 1ps

module rivtoll_model #(
    parameter string PARAMS = ""
) (
    input  logic [3:0] code,
    input  logic       det_rst,
    input  logic       clk,
    output logic       cmp
);

  // parameters from transistor runs
  real gain_db[16];      // available source voltage to differential IF peak, dB
  real trip_mv;          // differential IF peak at the comparator trip
  real tau_ns;           // detector settling
  real limit_mv;         // differential IF peak of the soft limit
  real latch_ns;         // comparator clock to latch output

  // stimulus, set by the testbench
  real tone_dbm;

  // comparator misbehaviour for logic cases: decisions taken sooner than this after the
  // detector reset are inverted
  real wrong_before_ns;

  real detector_mv;
  real last_update_ns;
  real release_ns;

  function automatic real available_mv(input real dbm);
    // 50 ohm source: P = V^2 / (2 R) at the available peak voltage
    return 1.0e3 * $sqrt(2.0 * 50.0 * 10.0 ** ((dbm - 30.0) / 10.0));
  endfunction

  function automatic real linear_if_mv(input real dbm, input int c);
    return available_mv(dbm) * 10.0 ** (gain_db[c] / 20.0);
  endfunction

  function automatic real if_mv(input real dbm, input int c);
    real linear;
    linear = linear_if_mv(dbm, c);
    return linear / $sqrt(1.0 + (linear / limit_mv) ** 2);
  endfunction

  // gain drop at a large tone against a small one, dB
  function automatic real compression_db(input real large_dbm, input real small_dbm, input int c);
    return 20.0 * $log10(if_mv(small_dbm, c) / available_mv(small_dbm))
         - 20.0 * $log10(if_mv(large_dbm, c) / available_mv(large_dbm));
  endfunction

  task automatic load(input string path);
    int fd, n;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    n = $fscanf(fd, "%f %f %f %f\n", trip_mv, tau_ns, limit_mv, latch_ns);
    if (n != 4) $fatal(1, "model: %s: bad header line", path);
    for (int i = 0; i < 16; i++) begin
      n = $fscanf(fd, "%f", gain_db[i]);
      if (n != 1) $fatal(1, "model: %s: gain of code %0d missing", path, i);
    end
    $fclose(fd);
  endtask

  initial begin
    tone_dbm        = -200.0;
    wrong_before_ns = 0.0;
    detector_mv     = 0.0;
    last_update_ns  = 0.0;
    release_ns      = 0.0;
    cmp             = 1'b0;
    if (PARAMS != "") load(PARAMS);
  end

  // detector: reset holds it at zero, then it settles toward the IF peak
  always @(negedge det_rst) begin
    release_ns     = $realtime;
    last_update_ns = $realtime;
    detector_mv    = 0.0;
  end

  always @(posedge clk) begin
    real target, decided_at;
    logic decision;

    decided_at = $realtime;
    if (det_rst) begin
      detector_mv = 0.0;
    end else begin
      target = if_mv(tone_dbm, code);
      detector_mv = target + (detector_mv - target) * $exp(-(decided_at - last_update_ns) / tau_ns);
    end
    last_update_ns = decided_at;

    decision = detector_mv > trip_mv;
    if (!det_rst && decided_at - release_ns < wrong_before_ns) decision = !decision;
    cmp <= #(latch_ns) decision;
  end

endmodule
