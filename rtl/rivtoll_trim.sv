// Production trim of the RF tank. A trim steps the cap-bank code from 0 to 15. At each code
// the envelope detector is reset for one cycle and left 8 cycles to settle, and then three
// comparator decisions are counted once they have crossed the comparator's set-reset latch
// and our two-flop synchroniser. The majority is the code's pass bit, and the middle of the
// passing window is latched, with a window cut by an end of the array rounded toward that end.
// The result is captured into the scan register as the trim ends and shifted out on SCAN_OUT.
// The register otherwise holds what was shifted in on SCAN_IN, so a stored code can be loaded
// with CODE_LOAD after any number of clock edges, because a reset returns the code to 8.
`timescale 1ns / 1ps

module rivtoll_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       cmp,
    input  logic       scan_en,
    input  logic       scan_in,
    input  logic       code_load,
    output logic [3:0] code,
    output logic       det_rst,
    output logic       trim_done,
    output logic       scan_out
);

  localparam logic [3:0] CODE_RESET = 4'd8;
  localparam int STEPS = 15;
  localparam int SCAN_BITS = 13;

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [1:0] cmp_sync;
  logic [2:0] start_sync;
  logic       start_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cmp_sync   <= 2'b00;
      start_sync <= 3'b000;
    end else begin
      cmp_sync   <= {cmp_sync[0], cmp};
      start_sync <= {start_sync[1:0], trim_start};
    end

  assign start_edge = start_sync[1] & ~start_sync[2];

  // sweep state
  logic       running;
  logic [3:0] step;
  logic [1:0] votes;
  logic       any_pass;
  logic [3:0] first;
  logic [3:0] last;
  logic       valid;
  logic [SCAN_BITS-1:0] scan_word;

  logic       pass;
  logic       counting;
  logic       code_end;
  logic [3:0] first_next;
  logic [3:0] last_next;
  logic       any_next;
  logic [4:0] sum;
  logic [3:0] middle;
  logic [3:0] result;
  logic       trim_end;

  // Decisions taken 8 to 10 cycles after the reset was released reach cmp_sync[1] 3 cycles
  // later, so the votes are read at steps 11 to 13.
  assign counting = running && step >= 4'd11 && step <= 4'd13;
  assign code_end = running && step == 4'(STEPS - 1);
  assign pass     = votes >= 2'd2;

  always_comb begin
    any_next   = any_pass;
    first_next = first;
    last_next  = last;
    if (pass) begin
      any_next  = 1'b1;
      last_next = code;
      if (!any_pass) first_next = code;
    end
  end

  // midpoint, rounded toward a cut end
  always_comb begin
    sum = {1'b0, first_next} + {1'b0, last_next};
    if (first_next == 4'd0 && last_next != 4'd15) middle = 4'(sum >> 1);
    else middle = 4'((sum + 5'd1) >> 1);
  end

  assign result   = any_next ? middle : CODE_RESET;
  assign trim_end = !start_edge && code_end && code == 4'd15;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running   <= 1'b0;
      step      <= '0;
      votes     <= '0;
      any_pass  <= 1'b0;
      first     <= '0;
      last      <= '0;
      valid     <= 1'b0;
      code      <= CODE_RESET;
      det_rst   <= 1'b1;
      trim_done <= 1'b0;
    end else if (start_edge) begin
      running   <= 1'b1;
      step      <= '0;
      votes     <= '0;
      any_pass  <= 1'b0;
      first     <= '0;
      last      <= '0;
      valid     <= 1'b0;
      code      <= '0;
      det_rst   <= 1'b1;
      trim_done <= 1'b0;
    end else if (running) begin
      if (counting && cmp_sync[1]) votes <= votes + 2'd1;

      if (!code_end) begin
        step    <= step + 4'd1;
        det_rst <= 1'b0;
      end else begin
        step     <= '0;
        votes    <= '0;
        det_rst  <= 1'b1;
        any_pass <= any_next;
        first    <= first_next;
        last     <= last_next;

        if (code != 4'd15) begin
          code <= code + 4'd1;
        end else begin
          running   <= 1'b0;
          trim_done <= 1'b1;
          valid     <= any_next;
          code      <= result;
        end
      end
    end else if (code_load && !scan_en) begin
      valid <= scan_word[SCAN_BITS-1];
      code  <= scan_word[SCAN_BITS-2-:4];
    end

  // scan register: valid, code, first, last, MSB first
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) scan_word <= {1'b0, CODE_RESET, 4'd0, 4'd0};
    else if (scan_en) scan_word <= {scan_word[SCAN_BITS-2:0], scan_in};
    else if (trim_end) scan_word <= {any_next, result, first_next, last_next};

  assign scan_out = scan_word[SCAN_BITS-1];

endmodule
