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
  int clocks = 0;
  int longest = 0;
  int last_sample [COLUMNS];             // clock of the latest sample, 0 for power-up
  int resamples [COLUMNS];
  int rows_done = 0;
  int row_resamples = 0;
  logic [COLUMNS-1:0] previous_sample = '0;
  logic previous_strobe = 1'b0;

  // Values here are the ones from before each edge, so a rise shows one
  // clock late, the same for every cell.
  always @(posedge clk)
    if (rst_n) begin
      clocks++;
      if ((^{sample, sample_park}) === 1'bx) unknown_outputs++;

      // rows, counted at the start of each fixed time
      if (strobe && !previous_strobe) begin
        if (rows_done > 0 && row_resamples != 1) begin
          failures++;
          $display("FAIL row %0d started %0d resamples", rows_done - 1, row_resamples);
        end
        rows_done++;
        row_resamples = 0;
      end

      // sample starts and the interval since each cell's last one
      if (sample != previous_sample)
        for (int c = 0; c < COLUMNS; c++)
          if (sample[c] && !previous_sample[c]) begin
            if (clocks - last_sample[c] > longest) longest = clocks - last_sample[c];
            last_sample[c] = clocks;
            if (rows_done > 0) begin
              resamples[c]++;
              row_resamples++;
              if (c != (rows_done - 1) % COLUMNS) begin
                failures++;
                $display("FAIL row %0d resampled cell %0d in place of cell %0d",
                         rows_done - 1, c, (rows_done - 1) % COLUMNS);
              end
            end
          end
      previous_sample = sample;
      previous_strobe = strobe;
    end

  initial begin
    #5 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (2 * COLUMNS * 776 + 2000) @(posedge clk);

    // A cell that is not sampled again still counts, up to the end of the run.
    for (int c = 0; c < COLUMNS; c++)
      if (clocks - last_sample[c] > longest) longest = clocks - last_sample[c];
    if (longest > LIMIT) begin
      failures++;
      $display("FAIL longest refresh interval %0d clocks", longest);
    end
    for (int c = 0; c < COLUMNS; c++)
      if (resamples[c] == 0) begin
        failures++;
        $display("FAIL cell %0d never resampled after power-up", c);
      end
    $display("refresh_interval_us = %0.1f", longest * 0.025);
    $display("rows = %0d", rows_done);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
