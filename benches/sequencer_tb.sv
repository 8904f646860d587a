// ----------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the sequencer in the model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

  // ----------------------------------------------------------------------
  // Timing and counts
  // ----------------------------------------------------------------------
  // Times in ns from the cycle's rising edge. Inputs change INPUT_LEAD
  // ahead of it, and DOUT is sampled SAMPLE_LEAD ahead of the next one.

  localparam real    PERIOD        = 10.0;   // fast mode, 100 MHz
  localparam real    HIGH          = 5.0;
  localparam real    INPUT_LEAD    = 2.5;
  localparam real    SAMPLE_LEAD   = 0.1;
  localparam real    SETTLE        = 0.1;
  localparam real    ENABLE_SAMPLE = 1.0;
  localparam real    RELEASE       = 7.0;    // end of a reset inside a cycle
  localparam real    ACCESS        = 4.9;    // timing file's read at TRIM_CODE
  localparam integer TRIM_CODE     = 2;

  localparam integer SEED              = 1;
  localparam integer RANDOM_OPERATIONS = 400;
  localparam integer REPORTED          = 20;

  // cases
  localparam integer POWER_UP         = 0;
  localparam integer CHECKERBOARD     = 1;
  localparam integer INVERSE          = 2;
  localparam integer WRITE_THEN_READ  = 3;
  localparam integer COMPLEMENT_READS = 4;
  localparam integer CHIP_DISABLED    = 5;
  localparam integer RESET_IN_READ    = 6;
  localparam integer RESET_IN_WRITE   = 7;
  localparam integer RANDOM           = 8;
  localparam integer CASES            = 9;

  // ----------------------------------------------------------------------
  // Macro
  // ----------------------------------------------------------------------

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

  // ----------------------------------------------------------------------
  // Scoreboard
  // ----------------------------------------------------------------------
  // An unknown word ('x) is one never written since power-up, or one whose
  // write was cut by reset. It is written again before it is read.

  logic [7:0] expected_memory [0:31];
  logic [7:0] expected_dout;

  integer current_case;
  integer cycles   [0:CASES-1];
  integer checks   [0:CASES-1];
  integer failures [0:CASES-1];
  integer reported;
  integer seed;

  integer read_starts;
  integer write_starts;
  real    clock_fall_time;
  logic   monitoring;

  function automatic string case_name(input integer index);
    case (index)
      POWER_UP:         return "power_up";
      CHECKERBOARD:     return "checkerboard";
      INVERSE:          return "inverse";
      WRITE_THEN_READ:  return "write_then_read";
      COMPLEMENT_READS: return "complement_reads";
      CHIP_DISABLED:    return "chip_disabled";
      RESET_IN_READ:    return "reset_in_read";
      RESET_IN_WRITE:   return "reset_in_write";
      RANDOM:           return "random";
      default:          return "unknown";
    endcase
  endfunction

  // $isunknown is not used here: Icarus 13 returns 1 for it on an array
  // word or a concatenation whose bits are all known.
  function automatic logic unknown(input logic [7:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic check(input integer index, input logic passed, input string what);
    checks[index] = checks[index] + 1;
    if (passed !== 1'b1) begin
      failures[index] = failures[index] + 1;
      if (reported < REPORTED)
        $display("sequencer_tb: %0.2f ns, %0s: %0s", $realtime, case_name(index), what);
      reported = reported + 1;
    end
  endtask

  // ----------------------------------------------------------------------
  // Strobe monitors
  // ----------------------------------------------------------------------
  // A strobe ends at the falling edge of CLK, or earlier by reset.

  always @(dut.rd_en or dut.wr_en)
    if (monitoring)
      check(current_case,
            !unknown({dut.rd_en, dut.wr_en}) && !(dut.rd_en && dut.wr_en),
            $sformatf("strobes overlap or are unknown (RD_EN %b, WR_EN %b)",
                      dut.rd_en, dut.wr_en));

  always @(posedge dut.rd_en or posedge dut.wr_en)
    if (monitoring)
      check(current_case, CLK === 1'b1, "strobe rises while CLK is low");

  always @(negedge dut.rd_en or negedge dut.wr_en)
    if (monitoring)
      check(current_case, $realtime == clock_fall_time || RST_N === 1'b0,
            "strobe ends neither at the falling edge of CLK nor by reset");

  always @(posedge dut.rd_en)
    read_starts = read_starts + 1;

  always @(posedge dut.wr_en)
    write_starts = write_starts + 1;

  // ----------------------------------------------------------------------
  // One clock cycle
  // ----------------------------------------------------------------------
  // reset_at above zero asserts RST_N that long after the rising edge, in
  // the high phase, and releases it at RELEASE.

  task automatic run_cycle(input logic enable, input logic write,
                           input logic [4:0] address, input logic [7:0] data,
                           input real reset_at);
    integer index;
    logic   read;
    logic   cut;

    index = current_case;
    read  = enable && !write;
    cut   = reset_at > 0.0;
    cycles[index] = cycles[index] + 1;

    CE = enable;
    WE = write;
    A  = address;
    D  = data;
    #(INPUT_LEAD);

    // rising edge
    read_starts  = 0;
    write_starts = 0;
    CLK = 1'b1;
    if (read)
      expected_dout = expected_memory[address];
    #(ENABLE_SAMPLE);

    check(index, dut.rd_en === read && dut.wr_en === (enable && write),
          $sformatf("RD_EN %b, WR_EN %b in the high phase", dut.rd_en, dut.wr_en));
    check(index, dut.wl_en === (dut.rd_en | dut.wr_en) && dut.pre_n === dut.wl_en,
          $sformatf("WL_EN %b, PRE_N %b against RD_EN %b, WR_EN %b",
                    dut.wl_en, dut.pre_n, dut.rd_en, dut.wr_en));
    if (read)
      check(index, dut.access_ns > ACCESS - 1.0e-6 && dut.access_ns < ACCESS + 1.0e-6,
            $sformatf("access %0.4f ns, the timing file gives %0.1f", dut.access_ns, ACCESS));

    // reset inside the access
    if (cut) begin
      #(reset_at - ENABLE_SAMPLE);
      RST_N = 1'b0;
      expected_dout = '0;
      if (enable && write)
        expected_memory[address] = 'x;
      #(SETTLE);
      check(index, {dut.rd_en, dut.wr_en, dut.wl_en, dut.pre_n} === 4'b0000,
            $sformatf("RD_EN %b, WR_EN %b, WL_EN %b, PRE_N %b in reset",
                      dut.rd_en, dut.wr_en, dut.wl_en, dut.pre_n));
      check(index, DOUT === 8'h00, $sformatf("DOUT %h in reset", DOUT));
      #(HIGH - reset_at - SETTLE);
    end else begin
      #(HIGH - ENABLE_SAMPLE);
    end

    // falling edge
    CLK = 1'b0;
    clock_fall_time = $realtime;
    if (enable && write && !cut)
      expected_memory[address] = data;
    fork
      close_cycle(index, read, enable && write);
    join_none
    #(SETTLE);

    check(index, {dut.rd_en, dut.wr_en, dut.wl_en, dut.pre_n} === 4'b0000,
          $sformatf("RD_EN %b, WR_EN %b, WL_EN %b, PRE_N %b after the falling edge",
                    dut.rd_en, dut.wr_en, dut.wl_en, dut.pre_n));
    if (cut) begin
      #(RELEASE - HIGH - SETTLE);
      RST_N = 1'b1;
      #(PERIOD - INPUT_LEAD - RELEASE);
    end else begin
      #(PERIOD - INPUT_LEAD - HIGH - SETTLE);
    end
  endtask

  // end of the cycle, just before the next rising edge
  task automatic close_cycle(input integer index, input logic read, input logic write);
    #(PERIOD - HIGH - SAMPLE_LEAD);
    check(index, DOUT === expected_dout,
          $sformatf("DOUT %h, expected %h", DOUT, expected_dout));
    check(index, read_starts == read && write_starts == write,
          $sformatf("%0d read and %0d write strobes, expected %0d and %0d",
                    read_starts, write_starts, read, write));
  endtask

  task automatic write_word(input logic [4:0] address, input logic [7:0] data);
    run_cycle(1'b1, 1'b1, address, data, 0.0);
  endtask

  task automatic read_word(input logic [4:0] address);
    if (unknown(expected_memory[address]))
      $fatal(1, "sequencer_tb: word %0d is read before it is written", address);
    run_cycle(1'b1, 1'b0, address, $random(seed), 0.0);
  endtask

  task automatic idle(input logic write, input logic [4:0] address, input logic [7:0] data);
    run_cycle(1'b0, write, address, data, 0.0);
  endtask

  // every known word, in address order
  task automatic read_known_words;
    for (integer address = 0; address < 32; address++)
      if (!unknown(expected_memory[address]))
        read_word(address);
  endtask

  // cell (r, c) holds (r + c) mod 2, with row A[4:1] and bit b in column 2b + A[0]
  function automatic logic [7:0] checkerboard(input logic [4:0] address);
    return (address[4:1] + address[0]) % 2 ? 8'hFF : 8'h00;
  endfunction

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  initial begin
    integer total;
    integer choice;
    logic [4:0] address;

    seed       = SEED;
    reported   = 0;
    monitoring = 1'b0;
    for (integer index = 0; index < CASES; index++) begin
      cycles[index]   = 0;
      checks[index]   = 0;
      failures[index] = 0;
    end
    for (integer word = 0; word < 32; word++)
      expected_memory[word] = 'x;

    // power-up in reset
    current_case  = POWER_UP;
    expected_dout = '0;
    CLK   = 1'b0;
    RST_N = 1'b0;
    CE    = 1'b0;
    WE    = 1'b0;
    A     = '0;
    D     = '0;
    TRIM  = TRIM_CODE;
    #(PERIOD);
    check(POWER_UP, DOUT === 8'h00, $sformatf("DOUT %h in reset", DOUT));
    check(POWER_UP, {dut.rd_en, dut.wr_en, dut.wl_en, dut.pre_n} === 4'b0000,
          "strobes or enables not low in reset");
    RST_N = 1'b1;
    #(PERIOD - INPUT_LEAD);
    monitoring = 1'b1;
    idle(1'b0, 5'd0, 8'h00);
    idle(1'b1, 5'd31, 8'hFF);

    // checkerboard and its inverse
    current_case = CHECKERBOARD;
    for (integer word = 0; word < 32; word++)
      write_word(word, checkerboard(word));
    for (integer word = 0; word < 32; word++)
      read_word(word);

    current_case = INVERSE;
    for (integer word = 0; word < 32; word++)
      write_word(word, ~checkerboard(word));
    for (integer word = 0; word < 32; word++)
      read_word(word);

    // each word read in the cycle after its write
    current_case = WRITE_THEN_READ;
    for (integer word = 0; word < 32; word++) begin
      write_word(word, 8'(word * 73 + 29));
      read_word(word);
    end

    // pairs of complementary words, read alternately
    current_case = COMPLEMENT_READS;
    for (integer pair = 0; pair < 16; pair++) begin
      write_word(pair, 8'(pair * 29 + 7));
      write_word(31 - pair, ~8'(pair * 29 + 7));
    end
    for (integer pair = 0; pair < 16; pair++)
      repeat (2) begin
        read_word(pair);
        read_word(31 - pair);
      end

    // chip disabled, with reads and writes presented
    current_case = CHIP_DISABLED;
    write_word(5'd12, 8'h5A);
    read_word(5'd12);
    for (integer count = 0; count < 16; count++)
      idle(count % 2, $random(seed), $random(seed));
    write_word(5'd19, 8'hC3);
    for (integer count = 0; count < 4; count++)
      idle(1'b1, 5'd19, 8'h00);
    read_known_words();

    // reset inside the sense window, then between SAE and DOUT
    current_case = RESET_IN_READ;
    write_word(5'd3,  8'hA5);
    write_word(5'd28, 8'h3C);
    read_word(5'd28);
    run_cycle(1'b1, 1'b0, 5'd3, 8'h00, 2.0);
    idle(1'b0, 5'd0, 8'h00);
    read_word(5'd28);
    run_cycle(1'b1, 1'b0, 5'd3, 8'h00, 4.0);
    idle(1'b0, 5'd0, 8'h00);
    read_known_words();

    // reset in two writes; the cut words are written again before they are read
    current_case = RESET_IN_WRITE;
    read_word(5'd28);
    run_cycle(1'b1, 1'b1, 5'd9, 8'h96, 2.0);
    idle(1'b0, 5'd0, 8'h00);
    read_word(5'd3);
    run_cycle(1'b1, 1'b1, 5'd22, 8'h69, 4.0);
    read_known_words();
    write_word(5'd9,  8'h96);
    read_word(5'd9);
    write_word(5'd22, 8'h69);
    read_word(5'd22);

    // random operations from a fixed seed
    current_case = RANDOM;
    for (integer count = 0; count < RANDOM_OPERATIONS; count++) begin
      choice  = $unsigned($random(seed)) % 10;
      address = $random(seed);
      if (choice < 4 && !unknown(expected_memory[address]))
        read_word(address);
      else if (choice < 8)
        write_word(address, $random(seed));
      else
        idle($random(seed), address, $random(seed));
    end

    // last cycle's checks
    #(PERIOD);

    // ----------------------------------------------------------------------
    // Report
    // ----------------------------------------------------------------------

    total = 0;
    $display("%-18s %7s %7s %9s", "case", "cycles", "checks", "failures");
    for (integer index = 0; index < CASES; index++) begin
      $display("%-18s %7d %7d %9d", case_name(index), cycles[index], checks[index],
               failures[index]);
      if (checks[index] == 0)
        $fatal(1, "sequencer_tb: case %0s made no check", case_name(index));
      total = total + failures[index];
    end
    $display("failures = %0d", total);
    $finish;
  end

endmodule
