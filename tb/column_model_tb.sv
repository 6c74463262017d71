`timescale 1ns/1ps
// Self-checking bench of the column model on parameter sets with known codes
module column_model_tb;
  localparam real I_REF = 100e-9;

`include "model_harness.svh"

  string cases = "tests/cases/model";
  int failures = 0;
  int unknown_outputs = 0;

  task automatic expect_code(input real current, input int want, input logic want_flag);
    convert(current);
    if ($isunknown(code) || $isunknown(overflow)) unknown_outputs++;
    if (code !== 8'(want) || overflow !== want_flag) begin
      failures++;
      $display("FAIL %0.3f nA gave code %0d flag %b, expected %0d flag %b",
               current * 1e9, code, overflow, want, want_flag);
    end
  endtask

  // currents half a count above a whole ideal code, clear of the window edge
  int  chosen [6] = '{1, 25, 64, 128, 200, 254};
  real ideal_real [6];

  initial begin
    void'($value$plusargs("cases=%s", cases));

    // ideal block figures: 256 (I_pix / I_REF - 1), floored by the counter
    model.load({cases, "/ideal.params"});
    foreach (chosen[k]) begin
      real current;
      current = I_REF * (1.0 + (chosen[k] + 0.5) / 256.0);
      expect_code(current, chosen[k], 1'b0);
      ideal_real[k] = code_real;
      if (code_real < chosen[k] + 0.5 - 1e-6 || code_real > chosen[k] + 0.5 + 1e-6) begin
        failures++;
        $display("FAIL ideal crossing at %0.3f nA is %0.6f clocks, expected %0.1f",
                 current * 1e9, code_real, chosen[k] + 0.5);
      end
    end

    // out of range: zero or full scale, with the flag
    expect_code(50e-9, 0, 1'b1);
    expect_code(99e-9, 0, 1'b1);
    expect_code(100e-9, 0, 1'b1);
    expect_code(199.9e-9, 255, 1'b0);
    expect_code(200.2e-9, 255, 1'b1);
    expect_code(250e-9, 255, 1'b1);

    // a copy 0.2 % high moves the code at 190 nA by -486 e
    begin
      real ideal, moved, shift;
      convert(190e-9);
      ideal = code_real;
      model.load({cases, "/copy_error.params"});
      expect_code(190e-9, 229, 1'b0);
      moved = code_real;
      shift = moved - ideal;
      if (shift < -486.4 * 0.002 - 0.005 || shift > -486.4 * 0.002 + 0.005) begin
        failures++;
        $display("FAIL copy error 0.002 moved the code at 190 nA by %0.4f, expected %0.4f",
                 shift, -486.4 * 0.002);
      end
    end

    // one clock of comparator delay moves every code by one count
    model.load({cases, "/one_clock.params"});
    foreach (chosen[k])
      expect_code(I_REF * (1.0 + (chosen[k] + 0.5) / 256.0), chosen[k] + 1, 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
