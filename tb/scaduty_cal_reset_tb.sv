// Unknown-output test of the calibration logic under reset.
`timescale 1ns / 1ps

module scaduty_cal_reset_tb;

  localparam real PERIOD = 7.142857;
  localparam int CAL_CYCLES = 211;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;   // asserted before the first clock edge
  logic       high = 1'b0;
  logic [5:0] trim;
  logic       hold, strobe, done;

  scaduty_cal dut (.*);

  // CLOCK
  initial begin
    #(0.4 * PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // DETECTOR DECISION
  // A known pseudo-random decision, so every trim bit sees both outcomes.
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    high <= lfsr[0];
  end

  // UNKNOWN MONITOR
  // Every change of an output is checked as it happens, and the held values
  // once more at the edge that ends the cycle, so an output that never leaves
  // x is counted too.
  logic checking = 1'b0;
  logic unknown_in_cycle = 1'b0;
  int   cycles = 0;
  int   reset_unknowns = 0;

  // Reduction XOR is x when any bit is x or z. Icarus 13 returns 1 from
  // $isunknown of a concatenation even when every bit is known.
  function automatic logic outputs_unknown();
    return (^{trim, hold, strobe, done}) === 1'bx;
  endfunction

  always @(trim, hold, strobe, done)
    if (checking && outputs_unknown()) unknown_in_cycle = 1'b1;

  always @(posedge clk) begin
    if (checking) begin
      if (outputs_unknown()) unknown_in_cycle = 1'b1;
      if (unknown_in_cycle) begin
        reset_unknowns++;
        $display("unknown output in cycle %0d at %0t ps: trim %b hold %b strobe %b done %b",
                 cycles, $time, trim, hold, strobe, done);
      end
      cycles++;
    end
    unknown_in_cycle = 1'b0;
  end

  // Checking starts once the first edge has applied the reset.
  initial begin
    @(posedge clk);
    #0.001;
    checking = 1'b1;
    if (outputs_unknown()) unknown_in_cycle = 1'b1;
  end

  // WATCHDOG
  initial begin
    #(2000 * PERIOD);
    $fatal(1, "reset test still running after 2000 cycles");
  end

  // STIMULUS
  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_phase(input real fraction);
    @(posedge clk);
    #(fraction * PERIOD);
  endtask

  // Asserts rst_n at a fraction of a cycle and releases it low_cycles edges
  // later at another fraction, or in the same cycle for a runt (low_cycles 0).
  task automatic pulse_reset(input int low_cycles, input real assert_at, input real release_at);
    wait_phase(assert_at);
    rst_n = 1'b0;
    if (low_cycles > 0) begin
      wait_cycles(low_cycles - 1);
      wait_phase(release_at);
    end else #((release_at - assert_at) * PERIOD);
    rst_n = 1'b1;
  endtask

  task automatic calibrate();
    int waited = 0;
    while (done !== 1'b1 && waited < CAL_CYCLES + 20) begin
      @(posedge clk);
      waited++;
    end
    if (done !== 1'b1) $fatal(1, "calibration did not finish within %0d cycles, test incomplete", CAL_CYCLES + 20);
  endtask

  initial begin
    // release mid-cycle after four edges in reset
    wait_cycles(3);
    wait_phase(0.55);
    rst_n = 1'b1;
    calibrate();
    wait_cycles(10);

    // asynchronous resets at several phases of the sequence
    pulse_reset(3, 0.37, 0.61);     // after done
    wait_cycles(1);
    pulse_reset(2, 0.12, 0.83);     // inside the synchroniser
    wait_cycles(9);
    pulse_reset(1, 0.71, 0.29);     // inside the warm-up
    wait_cycles(60);
    pulse_reset(4, 0.43, 0.5);      // inside a bit
    wait_cycles(30 + 31);
    pulse_reset(2, 0.05, 0.95);     // on the strobe cycle
    wait_cycles(100);
    pulse_reset(0, 0.2, 0.6);       // runt, released before the next edge
    wait_cycles(5);
    pulse_reset(0, 0.3, 0.45);      // runt inside the synchroniser
    wait_cycles(140);
    pulse_reset(0, 0.8, 0.9);       // runt late in a search

    // toggling every few cycles
    for (int i = 0; i < 12; i++) begin
      real assert_at;
      assert_at = 0.1 + 0.07 * i;
      wait_cycles(i % 4);
      if (i % 3 == 0) pulse_reset(0, assert_at, assert_at + 0.1);
      else pulse_reset(i % 3, assert_at, 0.9 - 0.05 * i);
    end

    // a whole calibration to close
    calibrate();
    wait_cycles(20);

    if (cycles < 2 * CAL_CYCLES) $fatal(1, "only %0d cycles checked, test incomplete", cycles);
    $display("reset test: %0d cycles checked", cycles);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
