// ----------------------------------------------------------------------
// sequencer.sv  access sequencer for the 32x8 SRAM macro
// ----------------------------------------------------------------------

module sequencer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  output logic       PRE_N,
  output logic       WL_EN,
  output logic       RD_EN,
  output logic       WR_EN,
  output logic [4:0] A_Q,
  output logic [7:0] D_Q
);

  // Each strobe is set at the rising edge and cleared at the falling edge,
  // so it is built as a toggle pair: a posedge flop that departs from its
  // negedge copy to start an access, and the negedge copy that catches up
  // to end it. Only one flop of a pair moves at any clock edge, so the XOR
  // of the pair cannot glitch.
  logic read_rise,   read_fall;
  logic write_rise,  write_fall;
  logic access_rise, access_fall;

  // ----------------------------------------------------------------------
  // Rising edge: latch address and data, start the access
  // ----------------------------------------------------------------------

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      A_Q        <= '0;
      D_Q        <= '0;
      read_rise   <= 1'b0;
      write_rise  <= 1'b0;
      access_rise <= 1'b0;
    end else if (CE) begin
      A_Q         <= A;
      read_rise   <= read_fall  ^ !WE;
      write_rise  <= write_fall ^ WE;
      access_rise <= !access_fall;
      // data is loaded only for a write, so the data nets stay quiet in reads
      if (WE) D_Q <= D;
    end
  end

  // ----------------------------------------------------------------------
  // Falling edge: end the access
  // ----------------------------------------------------------------------

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_fall   <= 1'b0;
      write_fall  <= 1'b0;
      access_fall <= 1'b0;
    end else begin
      read_fall   <= read_rise;
      write_fall  <= write_rise;
      access_fall <= access_rise;
    end
  end

  // ----------------------------------------------------------------------
  // Strobes
  // ----------------------------------------------------------------------
  // RST_N gates each strobe after its XOR. The flow buffers RST_N to the
  // falling-edge flops for removal, so a reset after an odd number of accesses
  // clears the two flops of a pair apart, and the ungated XOR would pulse
  // while A_Q and D_Q already point at word 0.

  assign RD_EN = (read_rise   ^ read_fall)   & RST_N;
  assign WR_EN = (write_rise  ^ write_fall)  & RST_N;
  assign WL_EN = (access_rise ^ access_fall) & RST_N;
  assign PRE_N = WL_EN;

endmodule
