`timescale 1ns/1ps
// Self-checking bench of the conversion control around a behavioural column
module control_tb;
  localparam int    COLUMNS = 2;
  localparam real   PERIOD  = 25.0;
  localparam real   C_INT   = 6.4e-12;
  localparam real   I_REF   = 100e-9;
  localparam real   DELAY   = 12.0;      // comparator delay, ns

  logic [COLUMNS-1:0] cmp;
`include "control_ports.svh"

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;

  // pixel currents of the rows, per column (nA)
  real row_current [0:7][0:COLUMNS-1] = '{
    '{150.0, 110.0}, '{50.0, 190.0}, '{199.0, 100.2}, '{250.0, 0.0},
    '{130.0, 170.0}, '{101.0, 160.0}, '{180.0, 99.0}, '{120.0, 140.0}};

  // behavioural column: INT integrates, the comparator follows with a delay
  real v_int [COLUMNS];
  logic [COLUMNS-1:0] above;
  always #1 begin
    for (int c = 0; c < COLUMNS; c++) begin
      real i_pix;
      i_pix = row_current[row % 8][c] * 1e-9;
      if (az)
        v_int[c] = 0.0;
      else begin
        if (psteer) v_int[c] += i_pix * 1e-9 / C_INT;
        if (nsteer && cmp[c]) v_int[c] -= I_REF * 1e-9 / C_INT;
      end
      above[c] = az || strobe || (v_int[c] > 0.0);
    end
  end
  always @(above) cmp <= #(DELAY) above;
  initial cmp = '1;

  // unknown outputs, at every clock from the first edge in reset
  always @(negedge clk) begin
    logic [63:0] outputs;
    outputs = {sample, sample_park, az, strobe, psteer, nsteer, row_select, row,
               code, overflow, code_valid};
    if ($isunknown(outputs)) unknown_outputs++;
  end

  // exactly one SI cell samples at any time (break-before-make at the gates)
  always @(negedge clk)
    if (rst_n) begin
      int sampling_cells;
      sampling_cells = int'(sample_park);
      for (int c = 0; c < COLUMNS; c++) sampling_cells += int'(sample[c]);
      if (sampling_cells != 1) begin
        failures++;
        $display("FAIL t=%0t: %0d cells sampling", $time, sampling_cells);
      end
    end

  // STROBE only with the auto-zero open
  always @(negedge clk)
    if (rst_n && strobe && az) begin
      failures++;
      $display("FAIL t=%0t: STROBE with AZ closed", $time);
    end

  // expected code: the ideal code within one count either side
  task automatic check_row(int r);
    for (int c = 0; c < COLUMNS; c++) begin
      real current, ideal;
      int low, high;
      logic expect_flag;
      current = row_current[r % 8][c];
      ideal = 256.0 * (current / 100.0 - 1.0);
      // code 0 and code 256 and above carry the flag; near either end both codes may come
      low  = (ideal < 0.0) ? 0 : ((ideal > 256.0) ? 255 : $rtoi(ideal) - 1);
      high = (ideal < 0.0) ? 0 : ((ideal > 256.0) ? 255 : $rtoi(ideal) + 1);
      if (low < 0) low = 0;
      if (high > 255) high = 255;
      expect_flag = (code[c] == 0) || (ideal >= 255.5 && code[c] == 255);
      if (code[c] < low || code[c] > high || overflow[c] !== expect_flag) begin
        failures++;
        $display("FAIL row %0d column %0d: %0.1f nA gave code %0d flag %b, expected code %0d..%0d with the flag only at 0 or past 255",
                 r, c, current, code[c], overflow[c], low, high);
      end else
        $display("row %0d column %0d: %0.1f nA -> code %0d flag %b (ideal %0.1f)",
                 r, c, current, code[c], overflow[c], ideal);
    end
  endtask

  // power-up: 20 us of pre-select, then three samples of each cell
  int samples_seen [COLUMNS];
  int preselect_clocks = 0;
  always @(posedge clk)
    if (rst_n) begin
      for (int c = 0; c < COLUMNS; c++)
        if (sample[c] && dut.tick == 0 && dut.phase == dut.FIRST_SAMPLES) samples_seen[c]++;
      if (dut.phase == dut.PRESELECTING && row_select && !psteer) preselect_clocks++;
    end

  initial begin
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    @(posedge code_valid);
    @(negedge clk);
    if (preselect_clocks < 799) begin
      failures++;
      $display("FAIL pre-select lasted %0d clocks", preselect_clocks);
    end
    for (int c = 0; c < COLUMNS; c++)
      if (samples_seen[c] != 3) begin
        failures++;
        $display("FAIL column %0d sampled %0d times at power-up", c, samples_seen[c]);
      end
    check_row(0);
    for (int r = 1; r < 8; r++) begin
      @(posedge code_valid);
      @(negedge clk);
      check_row(r);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
