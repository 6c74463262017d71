// The column model on a 40 MHz clock, one conversion per call of convert
  localparam real PERIOD = 25.0;

  logic clk = 1'b0;
  logic start = 1'b0;
  real  i_pix = 0.0;
  logic [7:0] code;
  logic overflow, valid;
  real  code_real;

  column_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic convert(input real current);
    i_pix = current;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge valid);
    @(negedge clk);
  endtask
