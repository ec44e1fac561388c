// Vector wrapper of scaduty_cal for ngspice's d_cosim.
`timescale 1ns / 1ps

module scaduty_cal_cosim (
  input  logic [2:0] in,    // clk, rst_n, high
  output logic [8:0] out    // done, strobe, hold, trim[5:0]
);

  logic [5:0] trim;
  logic       hold, strobe, done;

  scaduty_cal cal (
    .clk(in[2]), .rst_n(in[1]), .high(in[0]),
    .trim(trim), .hold(hold), .strobe(strobe), .done(done)
  );

  assign out = {done, strobe, hold, trim};

endmodule
