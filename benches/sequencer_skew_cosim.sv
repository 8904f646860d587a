// ----------------------------------------------------------------------
// sequencer_skew_cosim.sv  co-simulation top with late falling-edge clears
// ----------------------------------------------------------------------

// in_vec[17] is RST_N as the routed sequencer's falling-edge flops see it,
// delayed by the bench. Until it falls, those three flops keep the state
// that they hold when RST_N is asserted, or take at a falling edge in the
// same instant, while every other flop clears at once.
module sequencer_skew_cosim (
  input  logic [17:0] in_vec,
  output logic [16:0] out_vec
);

  logic clock;
  logic reset_n;
  logic late_reset_n;

  assign clock        = in_vec[16];
  assign reset_n      = in_vec[15];
  assign late_reset_n = in_vec[17];

  sequencer core (
    .CLK   (clock),
    .RST_N (reset_n),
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

  // ----------------------------------------------------------------------
  // Late clears
  // ----------------------------------------------------------------------
  // The held state is read before the clears of this instant take effect.
  // With the clock low, a falling edge has just copied the rising-edge
  // flops or is copying them now, so they give the state; with the clock
  // high the falling-edge flops still hold their own. Nothing is held when
  // the late copy of RST_N is already low.

  logic read_held, write_held, access_held;

  /* verilator lint_off BLKSEQ */
  always @(negedge reset_n) begin
    if (late_reset_n) begin
      if (clock) begin
        read_held   = core.read_fall;
        write_held  = core.write_fall;
        access_held = core.access_fall;
      end else begin
        read_held   = core.read_rise;
        write_held  = core.write_rise;
        access_held = core.access_rise;
      end
      force core.read_fall   = read_held;
      force core.write_fall  = write_held;
      force core.access_fall = access_held;
    end
  end
  /* verilator lint_on BLKSEQ */

  always @(negedge late_reset_n) begin
    force core.read_fall   = 1'b0;
    force core.write_fall  = 1'b0;
    force core.access_fall = 1'b0;
  end

  // Released flops keep the cleared state until their next falling edge.
  always @(posedge late_reset_n) begin
    release core.read_fall;
    release core.write_fall;
    release core.access_fall;
  end

endmodule
