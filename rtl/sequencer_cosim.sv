// ----------------------------------------------------------------------
// sequencer_cosim.sv  packed-vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------

// vlnggen orders the ports of the top module by itself, so the top has
// exactly one input vector and one output vector with a fixed bit order.
module sequencer_cosim (
  input  logic [16:0] in_vec,
  output logic [16:0] out_vec
);

  sequencer core (
    .CLK   (in_vec[16]),
    .RST_N (in_vec[15]),
    .CE    (in_vec[14]),
    .WE    (in_vec[13]),
    .A     (in_vec[12:8]),
    .D     (in_vec[7:0]),
    .PRE_N (out_vec[16]),
    .WL_EN (out_vec[15]),
    .RD_EN (out_vec[14]),
    .WR_EN (out_vec[13]),
    .A_Q   (out_vec[12:8]),
    .D_Q   (out_vec[7:0])
  );

endmodule
