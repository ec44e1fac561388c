// Self-checking testbench of the calibration logic around the real-number model.
`timescale 1ns / 1ps

// One calibration: the logic, the model with an ideal ramp whose duty at
// 0.26 V crosses 80% halfway between TARGET and TARGET + 1, and the checks.
// With RESET_EDGE above zero, rst_n is pulled low mid-cycle after that many
// edges of a first search and held for RESET_CYCLES edges before the checked
// search starts.
module cal_lane #(
  parameter int TARGET = 0,
  parameter int RESET_EDGE = 0,
  parameter int RESET_CYCLES = 3
) (
  input  logic clk,
  input  logic noise,            // pseudo-random decision fed in after done
  output int   failures,
  output logic finished
);

  localparam real PERIOD = 7.142;  // ns, two 3.571 ns halves at 1 ps resolution
  localparam real ENV = 0.26;      // V, 80% envelope
  localparam int WARM_END = 18;    // 2 synchroniser and 16 warm-up cycles
  localparam int BIT_CYCLES = 32;
  localparam int DONE_EDGE = 211;
  localparam int LAST = DONE_EDGE + 40;

  logic       rst_n = 1'b0;
  logic       model_high, cal_high;
  logic [5:0] trim;
  logic       hold, strobe, done;
  real        env = ENV;
  real        duty, average;
  logic       after_done = 1'b0;

  // Once done is up the decision is scrambled, so a trim that is not frozen shows.
  assign cal_high = after_done ? noise : model_high;

  scaduty_cal dut (.clk, .rst_n, .high(cal_high), .trim, .hold, .strobe, .done);

  scaduty_model model (.clk, .env, .trim, .hold, .strobe, .high(model_high), .duty, .average);

  // CHECK HELPERS
  string name;

  task automatic fail(input string message);
    failures++;
    $display("%s: %s", name, message);
  endtask

  // SAR trial code of bit k (5 down to 0) on the way to TARGET
  function automatic logic [5:0] trial(input int k);
    logic [5:0] code;
    code = '0;
    for (int b = 5; b > k; b--)
      if ((code | (6'd1 << b)) <= TARGET) code |= 6'd1 << b;
    return code | (6'd1 << k);
  endfunction

  // RECORD
  // Outputs are sampled mid-cycle. Cycle n follows the n-th rising edge after
  // the release of rst_n, and cycle 0 precedes the first.
  logic [5:0] trim_at [0:LAST];
  logic       hold_at [0:LAST];
  logic       strobe_at [0:LAST];
  logic       done_at [0:LAST];

  task automatic record(input int n);
    trim_at[n] = trim;
    hold_at[n] = hold;
    strobe_at[n] = strobe;
    done_at[n] = done;
  endtask

  // CHECKS
  task automatic check_sequence();
    int first_done, bit_start, strobes, strobe_cycle;
    logic [5:0] expected;

    // precharge
    for (int n = 0; n <= LAST; n++)
      if (hold_at[n] !== (n < WARM_END)) begin
        fail($sformatf("hold %b in cycle %0d, expected high through cycle %0d and low after",
                       hold_at[n], n, WARM_END - 1));
        break;
      end

    // strobes and trial codes, bit by bit
    for (int n = 0; n < WARM_END; n++)
      if (strobe_at[n] !== 1'b0) begin
        fail($sformatf("strobe %b in warm-up cycle %0d", strobe_at[n], n));
        break;
      end
    for (int n = 0; n < WARM_END; n++)
      if (trim_at[n] !== 6'b100000) begin
        fail($sformatf("trim %b in warm-up cycle %0d, expected 100000", trim_at[n], n));
        break;
      end
    for (int k = 5; k >= 0; k--) begin
      bit_start = WARM_END + (5 - k) * BIT_CYCLES;
      expected = trial(k);
      strobes = 0;
      strobe_cycle = -1;
      for (int n = bit_start; n < bit_start + BIT_CYCLES; n++) begin
        if (strobe_at[n] !== 1'b0) begin
          strobes++;
          strobe_cycle = n;
        end
      end
      if (strobes != 1 || strobe_cycle != bit_start + BIT_CYCLES - 1)
        fail($sformatf("bit %0d: %0d strobe cycles, last in cycle %0d, expected one in cycle %0d",
                       k, strobes, strobe_cycle, bit_start + BIT_CYCLES - 1));
      for (int n = bit_start; n < bit_start + BIT_CYCLES; n++)
        if (trim_at[n] !== expected) begin
          fail($sformatf("bit %0d: trim %b in cycle %0d, expected trial code %b",
                         k, trim_at[n], n, expected));
          break;
        end
    end
    for (int n = WARM_END + 6 * BIT_CYCLES; n <= LAST; n++)
      if (strobe_at[n] !== 1'b0) begin
        fail($sformatf("strobe %b in cycle %0d, after the last bit", strobe_at[n], n));
        break;
      end

    // done
    first_done = -1;
    for (int n = 0; n <= LAST; n++)
      if (done_at[n] === 1'b1) begin
        first_done = n;
        break;
      end
    if (first_done != DONE_EDGE)
      fail($sformatf("done rose after %0d cycles, expected %0d", first_done, DONE_EDGE));
    for (int n = DONE_EDGE; n <= LAST; n++)
      if (done_at[n] !== 1'b1) begin
        fail($sformatf("done %b in cycle %0d after rising", done_at[n], n));
        break;
      end

    // final code, frozen
    if (trim_at[DONE_EDGE] !== 6'(TARGET))
      fail($sformatf("final code %0d, expected %0d", trim_at[DONE_EDGE], TARGET));
    for (int n = DONE_EDGE - 1; n <= LAST; n++)
      if (trim_at[n] !== trim_at[DONE_EDGE]) begin
        fail($sformatf("trim %b in cycle %0d, frozen code %b", trim_at[n], n, trim_at[DONE_EDGE]));
        break;
      end
  endtask

  // RUN
  initial begin
    real slope_unit;
    int reset_errors;

    failures = 0;
    finished = 1'b0;
    name = RESET_EDGE > 0 ? $sformatf("target %0d, reset after %0d edges", TARGET, RESET_EDGE)
                          : $sformatf("target %0d", TARGET);

    // Ideal slope per code, S0 (0.75 + code/128). The model has read its
    // plusargs at time 0, and the first clock edge comes after 2.8 ns.
    #1;
    slope_unit = (ENV - model.vbot) / 0.8 / ((0.75 + (TARGET + 0.5) / 128.0) * PERIOD * 1e-9);
    model.slope_base = 0.75 * slope_unit;
    for (int i = 0; i < 6; i++) model.slope_bit[i] = slope_unit * (2.0 ** i) / 128.0;

    // release mid-cycle after three edges
    repeat (3) @(posedge clk);
    #(PERIOD / 2);
    rst_n = 1'b1;

    // a first search, cut mid-bit by an asynchronous reset
    if (RESET_EDGE > 0) begin
      repeat (RESET_EDGE) @(posedge clk);
      #(0.4 * PERIOD);
      rst_n = 1'b0;
      #0.001;
      reset_errors = 0;
      for (int n = 0; n < RESET_CYCLES; n++) begin
        if ({trim, hold, strobe, done} !== {6'b100000, 3'b100}) reset_errors++;
        @(posedge clk);
        #(PERIOD / 2);
      end
      if (reset_errors > 0)
        fail($sformatf("trim %b hold %b strobe %b done %b in reset, expected 100000 1 0 0",
                       trim, hold, strobe, done));
      rst_n = 1'b1;
    end

    // checked search
    #(PERIOD / 4);
    record(0);
    for (int n = 1; n <= LAST; n++) begin
      @(posedge clk);
      if (n == DONE_EDGE + 1) after_done = 1'b1;
      @(negedge clk);
      record(n);
    end
    check_sequence();
    finished = 1'b1;
  end

endmodule


module scaduty_cal_tb;

  localparam real HALF_PERIOD = 3.571;  // ns, 140 MHz at 1 ps resolution
  localparam int TARGETS = 64;
  localparam int RESET_LANES = 4;
  localparam int LANES = TARGETS + RESET_LANES;

  // searches cut by a reset, the second in the strobe cycle of bit 4
  function automatic int reset_target(input int i);
    return i == 0 ? 5 : i == 1 ? 28 : i == 2 ? 49 : 58;
  endfunction

  function automatic int reset_edge(input int i);
    return i == 0 ? 30 : i == 1 ? 81 : i == 2 ? 124 : 200;
  endfunction

  logic clk = 1'b0;
  logic noise = 1'b0;
  logic [15:0] lfsr = 16'h1d2b;

  // CLOCK
  initial begin
    #(0.8 * HALF_PERIOD);
    forever begin
      clk = 1'b1;
      #HALF_PERIOD;
      clk = 1'b0;
      #HALF_PERIOD;
    end
  end

  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    noise <= lfsr[0];
  end

  // LANES
  wire [15:0] lane_failures [0:LANES-1];
  wire        lane_finished [0:LANES-1];

  for (genvar i = 0; i < LANES; i++) begin : lane
    int   failures;
    logic finished;

    if (i < TARGETS) begin : search
      cal_lane #(.TARGET(i)) run (.clk, .noise, .failures, .finished);
    end else begin : reset_search
      cal_lane #(.TARGET(reset_target(i - TARGETS)), .RESET_EDGE(reset_edge(i - TARGETS))) run (
        .clk, .noise, .failures, .finished);
    end

    assign lane_failures[i] = failures[15:0];
    assign lane_finished[i] = finished;
  end

  // RESULT
  initial begin
    int total, unfinished;

    repeat (700) @(posedge clk);
    total = 0;
    unfinished = 0;
    for (int i = 0; i < LANES; i++) begin
      if (lane_finished[i] !== 1'b1) begin
        unfinished++;
        $display("lane %0d did not finish its checks", i);
      end
      total += lane_failures[i];
    end
    total += unfinished;
    $display("logic bench: %0d searches, %0d with a reset mid-search", LANES, RESET_LANES);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
