// Model runs for the drift and tracking benches: calibration or a held code, then an envelope.
`timescale 1ns / 1ps

module scaduty_model_run_tb;

  localparam real HALF_PERIOD = 3.571;  // ns, 140 MHz at 1 ps resolution
  localparam real CAL_ENV = 0.26;       // V, 80% envelope during calibration
  localparam int CAL_LIMIT = 300;       // cycles allowed from release to done
  localparam int MAX_PERIODS = 100000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       held = 1'b0;
  logic [5:0] held_code = '0;
  logic [5:0] cal_trim, trim;
  logic       hold, strobe, done, high;
  real        env = CAL_ENV;
  real        duty, average;

  assign trim = held ? held_code : cal_trim;

  scaduty_cal cal (.clk, .rst_n, .high, .trim(cal_trim), .hold, .strobe, .done);

  scaduty_model model (.clk, .env, .trim, .hold, .strobe, .high, .duty, .average);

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

  // ENVELOPE SAMPLES
  // One value in volts a period, held from just after the rising edge that
  // starts the period, inside the ramp's reset.
  real samples [0:MAX_PERIODS-1];
  int  periods = 0;

  task automatic read_envelope(input string path);
    int fd;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open envelope file %s", path);
    while ($fscanf(fd, "%f", value) == 1) begin
      if (periods == MAX_PERIODS) $fatal(1, "more than %0d envelope samples", MAX_PERIODS);
      samples[periods] = value;
      periods++;
    end
    if (!$feof(fd)) $fatal(1, "unreadable value in %s after %0d samples", path, periods);
    $fclose(fd);
  endtask

  // CALIBRATION TIME
  realtime release_time, done_time;

  always @(posedge rst_n) release_time = $realtime;
  always @(posedge done) done_time = $realtime;

  // RUN
  initial begin
    string envelope_path, duty_path;
    int code, cycles, fd;

    if ($value$plusargs("code=%d", code)) begin
      if (code < 0 || code > 63) $fatal(1, "held code %0d out of range", code);
      held = 1'b1;
      held_code = 6'(code);
    end
    if ($value$plusargs("envelope=%s", envelope_path)) begin
      if (!$value$plusargs("duties=%s", duty_path)) $fatal(1, "+envelope needs +duties=FILE");
      read_envelope(envelope_path);
    end

    // The period close and the envelope update share the rising edge, so the
    // duty is read 1 ps after it, and the ramp must start later than that.
    #1;
    if (model.t_reset < 2e-12) $fatal(1, "t_reset of %g s is too short for this testbench", model.t_reset);

    // calibration at 80%, released mid-cycle after three edges
    repeat (3) @(posedge clk);
    #HALF_PERIOD;
    rst_n = 1'b1;
    if (!held) begin
      cycles = 0;
      while (done !== 1'b1 && cycles < CAL_LIMIT) begin
        @(posedge clk);
        #0.001;
        cycles++;
      end
      if (done !== 1'b1) $fatal(1, "no done within %0d cycles", CAL_LIMIT);
      $display("calibrated code %0d after %0d cycles", cal_trim, cycles);
      $display("cal_time_us = %.6f", (done_time - release_time) * 1e-3);
    end else begin
      repeat (4) @(posedge clk);
      $display("held code %0d", held_code);
    end

    // envelope, one line a period: its envelope and its duty
    if (periods > 0) begin
      fd = $fopen(duty_path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", duty_path);
      for (int k = 0; k <= periods; k++) begin
        @(posedge clk);
        #0.001;
        if (k > 0) $fwrite(fd, "%.6f %.8f\n", env, duty);
        if (k < periods) env = samples[k];
      end
      $fclose(fd);
      $display("envelope of %0d periods run", periods);
    end
    $finish;
  end

endmodule
