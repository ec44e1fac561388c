// Calibration of the model by the SAR logic, then a duty sweep at the frozen code.
`timescale 1ns / 1ps

module scaduty_model_tb;

  localparam real PERIOD      = 7.142857;   // ns
  localparam real CLOCK_START = 30.0;       // ns, as on the pwm bench
  localparam real RELEASE     = 100.0;      // ns, rst_n rises between clock edges
  localparam int  TIMEOUT     = 400;        // cycles from release to done
  localparam int  DWELL       = 10;         // periods per level
  localparam int  SETTLE      = 2;          // periods left out after each step

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        env = 0.26;
  logic [5:0] trim;
  logic       hold, strobe, done, high;
  real        duty, average;

  scaduty_cal cal (
    .clk(clk), .rst_n(rst_n), .high(high),
    .trim(trim), .hold(hold), .strobe(strobe), .done(done)
  );

  scaduty_model model (
    .clk(clk), .env(env), .trim(trim), .hold(hold), .strobe(strobe),
    .high(high), .duty(duty), .average(average)
  );

  // CLOCK
  initial begin
    #(CLOCK_START);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // CALIBRATION AND SWEEP
  // Each level is set 0.1 ns after a rising edge, inside the reset, as on the
  // transistor benches.
  real levels [6] = '{0.26, 0.13, 0.16, 0.20, 0.24, 0.27};
  real release_time, done_time, sum;
  int  cycles;

  always @(posedge done) done_time = $realtime;

  initial begin
    #(RELEASE);
    rst_n = 1'b1;
    release_time = $realtime;

    for (cycles = 0; cycles < TIMEOUT && !done; cycles++)
      @(posedge clk);
    if (!done) $fatal(1, "done did not rise within %0d cycles", TIMEOUT);
    $display("cal_code = %0d", trim);
    $display("cal_time_us = %.6f", (done_time - release_time) * 1e-3);

    foreach (levels[i]) begin
      @(posedge clk);
      #0.1 env = levels[i];
      sum = 0.0;
      for (int n = 1; n <= DWELL; n++) begin
        @(posedge clk);
        #0.01;
        if (n > SETTLE) sum += duty;
      end
      $display("level %.3f V: duty %.6f", levels[i], sum / (DWELL - SETTLE));
    end
    $finish;
  end

endmodule
