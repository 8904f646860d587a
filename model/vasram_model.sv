// ----------------------------------------------------------------------
// vasram_model.sv  timed real-number model of the 32x8 SRAM macro
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module vasram_model (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  input  logic [2:0] TRIM,
  output logic [7:0] DOUT
);

  // ----------------------------------------------------------------------
  // Parameters from the block simulations
  // ----------------------------------------------------------------------
  // Times in ns, current in uA, capacitance in fF, read from the file
  // named by +params=FILE as one "name value" pair a line.

  real t_clk_q;
  real t_settle;
  real t_wordline;
  real t_window [0:7];
  real t_resolve;
  real t_output;
  real i_cell;
  real c_bitline;
  real c_dataline;

  // figures of the latest read
  real sense_ns;
  real access_ns;
  real split_mv;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "vasram_model: no +params=FILE given");
    read_params(path);
  end

  // Blank lines and lines starting with '#' are skipped. Anything else
  // must be exactly one known name and one positive, finite number.
  task read_params(input string path);
    integer    file;
    integer    line_number;
    integer    count;
    integer    index;
    string     line;
    string     name;
    string     extra;
    real       value;
    reg [15:0] seen;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vasram_model: cannot open %0s", path);
    seen        = '0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number = line_number + 1;
      name        = "";
      extra       = "";
      count       = $sscanf(line, "%s %f %s", name, value, extra);
      if (name.len() == 0 || name.substr(0, 0) == "#")
        continue;

      if (count != 2)
        $fatal(1, "vasram_model: garbled line %0d in %0s", line_number, path);
      if (!(value > 0.0) || value - value != 0.0)
        $fatal(1, "vasram_model: %0s is %g, not a positive finite value", name, value);

      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "vasram_model: unknown parameter %0s in %0s", name, path);
      if (seen[index])
        $fatal(1, "vasram_model: %0s given twice in %0s", name, path);
      seen[index] = 1'b1;

      case (index)
        0:       t_clk_q    = value;
        1:       t_settle   = value;
        2:       t_wordline = value;
        3:       t_resolve  = value;
        4:       t_output   = value;
        5:       i_cell     = value;
        6:       c_bitline  = value;
        7:       c_dataline = value;
        default: t_window[index - 8] = value;
      endcase
    end
    $fclose(file);

    if (seen != '1)
      $fatal(1, "vasram_model: %0s lacks parameters (found %b)", path, seen);
  endtask

  function automatic integer parameter_index(input string name);
    if (name == "t_clk_q_ns")    return 0;
    if (name == "t_settle_ns")   return 1;
    if (name == "t_wordline_ns") return 2;
    if (name == "t_resolve_ns")  return 3;
    if (name == "t_output_ns")   return 4;
    if (name == "i_cell_ua")     return 5;
    if (name == "c_bitline_ff")  return 6;
    if (name == "c_dataline_ff") return 7;
    for (integer code = 0; code < 8; code++)
      if (name == $sformatf("t_window%0d_ns", code))
        return 8 + code;
    return -1;
  endfunction

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  logic       pre_n;
  logic       wl_en;
  logic       rd_en;
  logic       wr_en;
  logic [4:0] a_q;
  logic [7:0] d_q;

  sequencer core (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CE    (CE),
    .WE    (WE),
    .A     (A),
    .D     (D),
    .PRE_N (pre_n),
    .WL_EN (wl_en),
    .RD_EN (rd_en),
    .WR_EN (wr_en),
    .A_Q   (a_q),
    .D_Q   (d_q)
  );

  // ----------------------------------------------------------------------
  // Array
  // ----------------------------------------------------------------------
  // The words power up unknown. A write takes effect when its strobe
  // ends; a write cut short by reset leaves its word unknown, because the
  // cell may or may not have flipped.

  logic [7:0] memory [0:31];

  initial
    for (integer i = 0; i < 32; i++)
      memory[i] = 'x;

  always @(posedge wr_en)
    write_word(a_q, d_q);

  task automatic write_word(input logic [4:0] address, input logic [7:0] data);
    @(negedge wr_en);
    memory[address] = RST_N ? data : 'x;
  endtask

  // ----------------------------------------------------------------------
  // Read
  // ----------------------------------------------------------------------
  //   sense  = t_settle + t_wordline + t_window[TRIM]
  //   access = t_clk_q + sense + t_resolve + t_output
  //   split  = i_cell * t_window[TRIM] / (c_bitline + c_dataline)
  // The sense window opens at the far end of the replica wordline, which
  // the selected row follows, so the split grows over the window alone.
  // SAE is gated by the read strobe: a strobe that ends before the window
  // closes leaves the latch unfired, and DOUT is then unknown. Reset
  // clears the output latch and drops every read in flight.

  integer read_id = 0;

  always @(posedge rd_en)
    read_word(a_q, TRIM);

  always begin
    wait (!RST_N);
    read_id = read_id + 1;
    DOUT    = '0;
    wait (RST_N);
  end

  task automatic read_word(input logic [4:0] address, input logic [2:0] code);
    integer     id;
    logic [7:0] word;
    logic       fired;

    read_id = read_id + 1;
    id      = read_id;
    word    = memory[address];

    if ($isunknown(code)) begin
      sense_ns = 0.0;
      split_mv = 0.0;
    end else begin
      sense_ns = t_settle + t_wordline + t_window[code];
      split_mv = 1000.0 * i_cell * t_window[code] / (c_bitline + c_dataline);
    end
    access_ns = t_clk_q + sense_ns + t_resolve + t_output;

    fork
      begin
        #(sense_ns);
        fired = rd_en && !$isunknown(code);
        #(t_clk_q + t_resolve + t_output);
        if (id == read_id)
          DOUT = fired ? word : 'x;
      end
    join_none
  endtask
endmodule
