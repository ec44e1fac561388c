// Start-up successive-approximation trim of the ramp current.
`timescale 1ns / 1ps

module scaduty_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       high,    // detector decision, average above 0.8 vdd
  output logic [5:0] trim,
  output logic       hold,    // detector precharge
  output logic       strobe,
  output logic       done
);

  localparam int WARM_CYCLES = 16;
  localparam int BIT_CYCLES = 32;

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // SEQUENCE
  logic [4:0] count;
  logic [2:0] bit_index;
  logic       warm;
  logic       last;   // bit 0 decided, freeze next

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count     <= '0;
      bit_index <= 3'd5;
      warm      <= 1'b1;
      last      <= 1'b0;
      trim      <= 6'b100000;
      hold      <= 1'b1;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (warm) begin
      count <= count + 1'b1;
      if (count == WARM_CYCLES - 1) begin
        count <= '0;
        warm  <= 1'b0;
        hold  <= 1'b0;
      end
    end else if (last) begin
      done <= 1'b1;
    end else if (!done) begin
      count  <= count + 1'b1;
      strobe <= (count == BIT_CYCLES - 2);

      // decision at the end of each bit
      if (count == BIT_CYCLES - 1) begin
        count <= '0;
        if (!high) trim[bit_index] <= 1'b0;
        if (bit_index == 3'd0) last <= 1'b1;
        else begin
          trim[bit_index - 1'b1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
        end
      end
    end

endmodule
