`timescale 1ns/1ps
// The column model over a ramp of pixel currents, one conversion per step
module model_ramp;
`include "model_harness.svh"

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
      convert((from_na + k * step_na) * 1e-9);
      $display("ramp %0.4f %0d %0d %0.4f", i_pix * 1e9, code, overflow, code_real);
    end
    $display("conversions = %0d", steps + 1);
    $finish;
  end
endmodule
