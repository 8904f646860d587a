// ----------------------------------------------------------------------
// read_top.sv  timed reads of the macro model from a cycle list
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module read_top;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce    = 1'b0;
  logic       we    = 1'b0;
  logic [4:0] a     = '0;
  logic [7:0] d     = '0;
  logic [2:0] trim;
  logic [7:0] dout;

  vasram_model dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .CE    (ce),
    .WE    (we),
    .A     (a),
    .D     (d),
    .TRIM  (trim),
    .DOUT  (dout)
  );

  // last change of each output bit
  realtime changed [0:7];

  for (genvar b = 0; b < 8; b++) begin : watch
    initial changed[b] = -1.0;
    always @(dout[b]) changed[b] = $realtime;
  end

  // ----------------------------------------------------------------------
  // Cycles
  // ----------------------------------------------------------------------
  // One line a cycle: operation (0 none, 1 write, 2 read), address, data
  // in hex, timed (0 or 1) and reset (0 or 1). The inputs change at the
  // start of a cycle and the clock rises half a period in, as in the
  // pattern benches. Each cycle is judged when the next clock edge is
  // due, over the same window as the transistor measurement.

  integer  errors = 0;
  integer  timed_reads = 0;
  real     worst = 0.0;

  task automatic judge(input integer op, input integer word, input integer timed,
                       input realtime rise);
    for (integer b = 0; b < 8; b++) begin
      if (op == 2) begin
        if (dout[b] !== word[b]) begin
          errors++;
        end else if (timed != 0) begin
          // a timed read must move every output within its own cycle
          if (changed[b] < rise)
            errors++;
          else if (changed[b] - rise > worst)
            worst = changed[b] - rise;
        end
      end else if (op == 1 && changed[b] >= rise) begin
        errors++;
      end
    end
  endtask

  initial begin
    reg [8*256-1:0] path;
    integer  file;
    integer  count;
    integer  code;
    integer  op, address, word, timed, reset;
    integer  last_op, last_word, last_timed;
    real     period;
    realtime rise;
    logic    pending;

    if (!$value$plusargs("cycles=%s", path))
      $fatal(1, "read_top: no +cycles=FILE given");
    if (!$value$plusargs("period_ns=%f", period) || !(period > 0.0))
      $fatal(1, "read_top: no positive +period_ns given");
    if (!$value$plusargs("trim=%d", code) || code < 0 || code > 7)
      $fatal(1, "read_top: no +trim code from 0 to 7 given");
    trim = code[2:0];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "read_top: cannot open %0s", path);

    pending = 1'b0;
    while (!$feof(file)) begin
      count = $fscanf(file, " %d %d %h %d %d\n", op, address, word, timed, reset);
      if (count == -1)
        break;
      if (count != 5 || op < 0 || op > 2 || address < 0 || address > 31)
        $fatal(1, "read_top: garbled line in %0s", path);

      rst_n = (reset == 0);
      ce    = (op != 0);
      we    = (op == 1);
      a     = address[4:0];
      d     = word[7:0];
      #(period / 2.0);

      if (pending)
        judge(last_op, last_word, last_timed, rise);
      clk  = 1'b1;
      rise = $realtime;
      if (op == 2 && timed != 0)
        timed_reads++;
      pending    = (reset == 0);
      last_op    = op;
      last_word  = word;
      last_timed = timed;
      #(period / 2.0);
      clk = 1'b0;
    end
    $fclose(file);

    #(period / 2.0);
    if (pending)
      judge(last_op, last_word, last_timed, rise);
    if (timed_reads == 0)
      $fatal(1, "read_top: no timed read in %0s", path);

    $display("access_ns = %0.4f", worst);
    $display("errors = %0d", errors);
    $display("reads_timed = %0d", timed_reads);
    $display("split_mv = %0.4f", dut.split_mv);
    $finish;
  end
endmodule
