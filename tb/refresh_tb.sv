`timescale 1ns/1ps
// Refresh interval of every SI cell with the widest array one IREF line serves
module refresh_tb;
  localparam int COLUMNS = 103;
  localparam int LIMIT   = 80000;        // 2 ms at 40 MHz

  logic [COLUMNS-1:0] cmp = '0;
`include "control_ports.svh"

  always #12.5 clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int last_sample [COLUMNS];
  int longest = 0;
  int clocks = 0;
  logic [COLUMNS-1:0] previous_sample = '0;

  always @(posedge clk)
    if (rst_n) begin
      clocks++;
      if ((^{sample, sample_park}) === 1'bx) unknown_outputs++;
      // a sample starts on the clock after a hand-over
      if (sample != previous_sample)
        for (int c = 0; c < COLUMNS; c++)
          if (sample[c] && !previous_sample[c]) begin
            if (last_sample[c] > 0 && clocks - last_sample[c] > longest)
              longest = clocks - last_sample[c];
            last_sample[c] = clocks;
          end
      previous_sample = sample;
    end

  initial begin
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (2 * COLUMNS * 776 + 2000) @(posedge clk);
    if (longest > LIMIT) begin
      failures++;
      $display("FAIL longest refresh interval %0d clocks", longest);
    end
    for (int c = 0; c < COLUMNS; c++)
      if (last_sample[c] == 0) begin
        failures++;
        $display("FAIL column %0d never sampled", c);
      end
    $display("refresh_interval_us = %0.1f", longest * 0.025);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
