// Real-number model of the rivtoll chain. The IF amplitude is the tone's available voltage
// times the conversion gain of the present code, bent by a soft limit, and split between IFP
// and IFN by the balun's imbalance and phase error. The envelope detector approaches the
// differential IF with first-order settling after each reset, and the comparator decides on
// every rising clock edge with the chain's noise added from a seeded sequence. Every value
// comes from transistor runs at the same corner, through a parameter file.
`timescale 1ns / 1ps

module rivtoll_model #(
    parameter string PARAMS = "",
    parameter int    NOISE_SEED = 1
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
  real imbalance_db;     // balun output amplitude ratio, positive with OUTP larger
  real phase_error_deg;  // balun outputs' departure from 180 degrees
  real noise_nv;         // input noise density referred to the available source voltage, nV/sqrt(Hz)
  real noise_mhz;        // IF noise bandwidth into the detector, both sidebands folded on top

  // stimulus, set by the testbench
  real tone_dbm;

  // comparator misbehaviour for logic cases: decisions taken sooner than this after the
  // detector reset are inverted
  real wrong_before_ns;

  real detector_mv;
  real last_update_ns;
  real release_ns;
  int  noise_state;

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

  // IFP and IFN peaks whose difference is the differential IF: |vp - vn| = |vn| |1 + r e^(j phi)|
  function automatic real balance_mv(input real differential_mv, input logic positive);
    real ratio, phase, negative_mv;
    ratio = 10.0 ** (imbalance_db / 20.0);
    phase = phase_error_deg * 3.14159265358979 / 180.0;
    negative_mv = differential_mv / $sqrt(1.0 + ratio ** 2 + 2.0 * ratio * $cos(phase));
    return positive ? ratio * negative_mv : negative_mv;
  endfunction

  // common mode left on the IF by the imbalance: |vp + vn| / 2
  function automatic real common_mode_mv(input real differential_mv);
    real ratio, phase;
    ratio = 10.0 ** (imbalance_db / 20.0);
    phase = phase_error_deg * 3.14159265358979 / 180.0;
    return balance_mv(differential_mv, 1'b0) * $sqrt(1.0 + ratio ** 2 - 2.0 * ratio * $cos(phase)) / 2.0;
  endfunction

  // rms noise at the detector: input density times the code's gain over both sidebands
  function automatic real noise_rms_mv(input int c);
    return noise_nv * 1.0e-6 * 10.0 ** (gain_db[c] / 20.0) * $sqrt(2.0 * noise_mhz * 1.0e6);
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  // gain drop at a large tone against a small one, dB
  function automatic real compression_db(input real large_dbm, input real small_dbm, input int c);
    return 20.0 * $log10(if_mv(small_dbm, c) / available_mv(small_dbm))
         - 20.0 * $log10(if_mv(large_dbm, c) / available_mv(large_dbm));
  endfunction

  // one value a line: name, value, unit
  task automatic load(input string path);
    int fd, n, c;
    string name, unit;
    real value;
    logic [15:0] gains_seen;
    logic [7:0] seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);
    gains_seen = '0;
    seen = '0;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f %s\n", name, value, unit);
      if (n <= 0) continue;
      if (n != 3) $fatal(1, "model: %s: unreadable line", path);
      if (name == "trip_mv") begin trip_mv = value; seen[0] = 1'b1; end
      else if (name == "tau_ns") begin tau_ns = value; seen[1] = 1'b1; end
      else if (name == "limit_mv") begin limit_mv = value; seen[2] = 1'b1; end
      else if (name == "latch_ns") begin latch_ns = value; seen[3] = 1'b1; end
      else if (name == "imbalance_db") begin imbalance_db = value; seen[4] = 1'b1; end
      else if (name == "phase_error_deg") begin phase_error_deg = value; seen[5] = 1'b1; end
      else if (name == "noise_nv") begin noise_nv = value; seen[6] = 1'b1; end
      else if (name == "noise_mhz") begin noise_mhz = value; seen[7] = 1'b1; end
      else if ($sscanf(name, "gain_db_%d", c) == 1 && c >= 0 && c < 16) begin
        gain_db[c] = value;
        gains_seen[c] = 1'b1;
      end else $fatal(1, "model: %s: unknown value %s", path, name);
    end
    $fclose(fd);
    if (!(&seen) || !(&gains_seen))
      $fatal(1, "model: %s: values missing (%b, gains %b)", path, seen, gains_seen);
  endtask

  initial begin
    tone_dbm        = -200.0;
    wrong_before_ns = 0.0;
    imbalance_db    = 0.0;
    phase_error_deg = 0.0;
    noise_nv        = 0.0;
    noise_mhz       = 0.0;
    noise_state     = NOISE_SEED;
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

    decision = detector_mv + noise_rms_mv(code) * gaussian() > trip_mv;
    if (!det_rst && decided_at - release_ns < wrong_before_ns) decision = !decision;
    cmp <= #(latch_ns) decision;
  end

endmodule
