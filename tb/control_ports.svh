// Signals of the control under test, for the benches' implicit port connection
  logic clk = 1'b0;
  logic rst_n = 1'b1;        // each bench drops it itself
  logic [COLUMNS-1:0] sample;
  logic sample_park, az, strobe, psteer, nsteer, row_select, code_valid;
  logic [6:0] row;
  logic [COLUMNS-1:0][7:0] code;
  logic [COLUMNS-1:0] overflow;

  converter_control #(.COLUMNS(COLUMNS)) dut (.*);
