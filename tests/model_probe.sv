// ----------------------------------------------------------------------
// model_probe.sv  one write and read of the model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module model_probe;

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

  task automatic access(input logic write, input logic [7:0] data);
    CE = 1'b1;
    WE = write;
    A  = 5'd6;
    D  = data;
    #5 CLK = 1'b1;
    #10 CLK = 1'b0;
    #5;
  endtask

  // A 20 ns cycle keeps the read's strobe open past every trim code.
  initial begin
    integer code;

    if (!$value$plusargs("trim=%d", code))
      code = 2;
    TRIM  = code;
    CLK   = 1'b0;
    RST_N = 1'b0;
    CE    = 1'b0;
    WE    = 1'b0;
    A     = '0;
    D     = '0;
    #5 RST_N = 1'b1;

    access(1'b1, 8'hA5);
    access(1'b0, 8'h00);
    $display("dout = %0d", DOUT);
    $display("sense_ns = %0.4f", dut.sense_ns);
    $display("access_ns = %0.4f", dut.access_ns);
    $display("split_mv = %0.4f", dut.split_mv);
    $finish;
  end

endmodule
