// los_cal_cosim: los_cal with one input and one output vector, for ngspice d_cosim
// (Icarus, ivlng). ivlng maps the d_cosim port lists to these vectors MSB first:
//   a [clk en sig] [cal thr_en hyst_en trim5 trim4 trim3 trim2 trim1 trim0 los rdy] model
// so the first name in each list is the highest bit.
`timescale 1ns / 1ps
module los_cal_cosim (
    input  wire [2:0]  din,   // {clk, en, sig}
    output wire [10:0] dout   // {cal, thr_en, hyst_en, trim[5:0], los, rdy}
);

  los_cal u_cal (
      .clk    (din[2]),
      .en     (din[1]),
      .sig    (din[0]),
      .cal    (dout[10]),
      .thr_en (dout[9]),
      .hyst_en(dout[8]),
      .trim   (dout[7:2]),
      .los    (dout[1]),
      .rdy    (dout[0])
  );

endmodule
