`timescale 1ns/1ps
// The column model over a ramp of pixel currents, one conversion per step
module model_ramp;
  localparam real PERIOD = 25.0;

  logic clk = 1'b0;
  logic start = 1'b0;
  real  i_pix = 0.0;
  logic [7:0] code;
  logic overflow, valid;
  real  code_real;

  column_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  string params;
  real   from_na, to_na, step_na;
  int    steps;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_ramp: no +params=FILE");
    if (!$value$plusargs("from=%g", from_na) || !$value$plusargs("to=%g", to_na) ||
        !$value$plusargs("step=%g", step_na))
      $fatal(1, "model_ramp: +from, +to and +step (nA) are needed");
    if (step_na <= 0.0 || to_na < from_na) $fatal(1, "model_ramp: empty ramp");
    model.load(params);

    steps = $rtoi((to_na - from_na) / step_na + 0.5);
    for (int k = 0; k <= steps; k++) begin
      i_pix = (from_na + k * step_na) * 1e-9;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      @(posedge valid);
      $display("ramp %0.4f %0d %0d %0.4f", i_pix * 1e9, code, overflow, code_real);
    end
    $display("conversions = %0d", steps + 1);
    $finish;
  end
endmodule
