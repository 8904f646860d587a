// ----------------------------------------------------------------------
// skew_probe.sv  late clears of the reset bench's co-simulation top
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module skew_probe;

  logic        clock;
  logic        reset_n;
  logic        late_reset_n;
  logic        enable;
  logic        write;
  logic [16:0] outputs;

  sequencer_skew_cosim dut (
    .in_vec  ({late_reset_n, clock, reset_n, enable, write, 5'd7, 8'hA5}),
    .out_vec (outputs)
  );

  // The three falling-edge flops and the three strobes, as bits.
  task automatic show(input string name);
    $display("%s = %b%b%b %b%b%b", name,
             dut.core.read_fall, dut.core.write_fall, dut.core.access_fall,
             outputs[14], outputs[13], outputs[15]);
  endtask

  task automatic cycle(input logic access, input logic is_write);
    enable = access;
    write  = is_write;
    #2.5 clock = 1'b1;
    #5.0 clock = 1'b0;
    #2.5;
  endtask

  initial begin
    clock        = 1'b0;
    reset_n      = 1'b0;
    late_reset_n = 1'b0;
    enable       = 1'b0;
    write        = 1'b0;
    #5;
    reset_n      = 1'b1;
    late_reset_n = 1'b1;
    #5;

    // three writes, then RST_N in the low phase, its late copy 1.3 ns on
    cycle(1'b1, 1'b1);
    cycle(1'b1, 1'b1);
    cycle(1'b1, 1'b1);
    #1 reset_n = 1'b0;
    #0.1 show("low_phase_early");
    #1.2 late_reset_n = 1'b0;
    #0.1 show("low_phase_late");
    #3 reset_n = 1'b1;
    #1.3 late_reset_n = 1'b1;
    #0.1 show("released");
    #3.2;

    // a read, with RST_N asserted in the instant its falling edge ends it
    enable = 1'b1;
    write  = 1'b0;
    #2.5 clock = 1'b1;
    #5.0 clock = 1'b0;
    reset_n = 1'b0;
    #0.1 show("falling_edge_early");
    #1.2 late_reset_n = 1'b0;
    #0.1 show("falling_edge_late");
    #3 reset_n = 1'b1;
    #1.3 late_reset_n = 1'b1;
    #3.3;

    // a read, with RST_N asserted while the clock is high
    enable = 1'b1;
    write  = 1'b0;
    #2.5 clock = 1'b1;
    #1 reset_n = 1'b0;
    #0.1 show("clock_high_early");
    #1.2 late_reset_n = 1'b0;
    #0.1 show("clock_high_late");
    #2.6 clock = 1'b0;
    #1 reset_n = 1'b1;
    #1.3 late_reset_n = 1'b1;
    #0.2;

    // a normal write after the resets
    cycle(1'b0, 1'b0);
    enable = 1'b1;
    write  = 1'b1;
    #2.5 clock = 1'b1;
    #0.1 show("write_starts");
    #4.9 clock = 1'b0;
    #0.1 show("write_ends");
    $finish;
  end

endmodule
