// ----------------------------------------------------------------------
// sequencer_reset.sv  unknown outputs after reset, Icarus
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD     = 10.0;
  localparam real HIGH       = 5.0;
  localparam real INPUT_LEAD = 2.5;
  localparam real SETTLE     = 0.1;

  logic       CLK;
  logic       RST_N;
  logic       CE;
  logic       WE;
  logic [4:0] A;
  logic [7:0] D;
  logic [2:0] TRIM;
  logic [7:0] DOUT;

  vasram_model dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .TRIM  (TRIM),
    .DOUT  (DOUT)
  );

  integer unknown_outputs;
  integer samples;

  // ----------------------------------------------------------------------
  // Unknown output bits
  // ----------------------------------------------------------------------
  // DOUT and every output of the sequencer inside the model, 25 bits.

  function automatic integer unknown_bits(input logic [24:0] value);
    integer count;
    count = 0;
    for (integer bit_index = 0; bit_index < 25; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        count = count + 1;
    return count;
  endfunction

  task automatic sample(input string point);
    logic [24:0] outputs;
    integer      count;

    outputs = {DOUT, dut.pre_n, dut.wl_en, dut.rd_en, dut.wr_en, dut.a_q, dut.d_q};
    count   = unknown_bits(outputs);
    unknown_outputs = unknown_outputs + count;
    samples         = samples + 1;
    $display("%-44s %2d   DOUT %h  PRE_N %b  WL_EN %b  RD_EN %b  WR_EN %b  A_Q %h  D_Q %h",
             point, count, DOUT, dut.pre_n, dut.wl_en, dut.rd_en, dut.wr_en, dut.a_q, dut.d_q);
  endtask

  // One cycle from INPUT_LEAD ahead of its rising edge. reset_at above zero
  // asserts RST_N that long after the edge, and the outputs are sampled
  // then and again at the end of the cycle, still in reset.
  task automatic run_cycle(input logic enable, input logic write,
                           input logic [4:0] address, input logic [7:0] data,
                           input real reset_at, input string point);
    CE = enable;
    WE = write;
    A  = address;
    D  = data;
    #(INPUT_LEAD);
    CLK = 1'b1;
    if (reset_at > 0.0) begin
      #(reset_at);
      RST_N = 1'b0;
      #(SETTLE);
      sample(point);
      #(HIGH - reset_at - SETTLE);
      CLK = 1'b0;
      #(PERIOD - HIGH - INPUT_LEAD - SETTLE);
      sample({point, ", end of cycle"});
      #(SETTLE);
      RST_N = 1'b1;
    end else begin
      #(HIGH);
      CLK = 1'b0;
      #(PERIOD - HIGH - INPUT_LEAD);
    end
  endtask

  initial begin
    unknown_outputs = 0;
    samples         = 0;
    $display("%-44s %2s", "sample", "unknown");

    // power-up with every input unknown, the clock too
    CLK   = 1'bx;
    RST_N = 1'bx;
    CE    = 1'bx;
    WE    = 1'bx;
    A     = 'x;
    D     = 'x;
    TRIM  = 'x;
    #(PERIOD);

    // reset while the inputs are still unknown
    RST_N = 1'b0;
    #(SETTLE);
    sample("reset, inputs and clock unknown");
    repeat (2) begin
      #(PERIOD / 2);
      CLK = 1'b1;
      #(PERIOD / 2);
      CLK = 1'b0;
    end
    #(SETTLE);
    sample("reset, clock running, inputs unknown");

    // inputs driven, reset released in the low phase
    CE   = 1'b0;
    WE   = 1'b0;
    A    = '0;
    D    = '0;
    TRIM = 3'd2;
    #(PERIOD / 2);
    RST_N = 1'b1;
    #(PERIOD - INPUT_LEAD - PERIOD / 2);
    run_cycle(1'b0, 1'b0, 5'd0, 8'h00, 0.0, "");
    run_cycle(1'b0, 1'b0, 5'd0, 8'h00, 0.0, "");
    sample("released, two idle cycles");

    // reset inside a read and inside a write
    run_cycle(1'b1, 1'b1, 5'd7,  8'hA5, 0.0, "");
    run_cycle(1'b1, 1'b0, 5'd7,  8'h00, 2.0, "reset in a read");
    run_cycle(1'b1, 1'b1, 5'd21, 8'h5A, 2.0, "reset in a write");

    // reset at the rising edge that starts a read
    run_cycle(1'b1, 1'b1, 5'd7, 8'hC3, 0.0, "");
    CE = 1'b1;
    WE = 1'b0;
    A  = 5'd7;
    #(INPUT_LEAD);
    CLK   = 1'b1;
    RST_N = 1'b0;
    #(SETTLE);
    sample("reset at the rising edge of a read");

    $display("%0d samples of 25 bits", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
