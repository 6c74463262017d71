`timescale 1ns/1ps
// Self-checking bench of the conversion control around a behavioural column
module control_tb;
  localparam int    COLUMNS = 2;
  localparam real   PERIOD  = 25.0;
  localparam real   STEP    = 1.0;       // integration step of the column model, ns
  localparam real   C_INT   = 6.4e-12;
  localparam real   I_REF   = 100e-9;
  localparam real   DELAY   = 12.0;      // comparator delay, ns

  // The model reads high by (2 DELAY + STEP) / PERIOD counts, exactly one
  // count here. Its comparator drops in the clock between AZ and STROBE and
  // is back only DELAY after STROBE, so the copy is off INT for the first
  // DELAY of the fixed time. It then falls DELAY after the crossing, and one
  // more STEP passes before the model sees the crossing.
  localparam real   OFFSET  = (2.0 * DELAY + STEP) / PERIOD;

  logic [COLUMNS-1:0] cmp;
`include "control_ports.svh"

  // the clock stands still until the reset test is done
  logic clock_running = 1'b0;
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;

  // pixel currents of the rows, per column (nA)
  // 200.5 and 201.5 nA run the count to 258 and 260, past the clamp. No
  // in-range current sits on a whole ideal code, where the window's edge is.
  real row_current [0:7][0:COLUMNS-1] = '{
    '{150.1, 110.0}, '{50.0, 190.0}, '{199.0, 100.2}, '{250.0, 0.0},
    '{200.5, 201.5}, '{101.0, 160.0}, '{180.0, 99.0}, '{120.0, 140.0}};

  // behavioural column: INT integrates, the comparator follows with a delay
  real v_int [COLUMNS];
  logic [COLUMNS-1:0] above;
  always #(STEP) begin
    for (int c = 0; c < COLUMNS; c++) begin
      real i_pix;
      i_pix = row_current[row % 8][c] * 1e-9;
      if (az)
        v_int[c] = 0.0;
      else begin
        if (psteer) v_int[c] += i_pix * STEP * 1e-9 / C_INT;
        if (nsteer && cmp[c]) v_int[c] -= I_REF * STEP * 1e-9 / C_INT;
      end
      above[c] = az || strobe || (v_int[c] > 0.0);
    end
  end
  always @(above) cmp <= #(DELAY) above;
  initial cmp = '1;

  // reset test
  // rst_n falls while the clock stands still, so only an asynchronous reset
  // can clear an output before the first edge.
  task automatic count_unknown(string name, logic [63:0] value, int width);
    logic [63:0] mask;
    mask = (64'd1 << width) - 64'd1;
    if ($isunknown(value & mask)) begin
      unknown_outputs++;
      $display("FAIL t=%0t: %s is unknown before the first clock edge", $time, name);
    end
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #5;
    count_unknown("sample", 64'(sample), COLUMNS);
    count_unknown("sample_park", 64'(sample_park), 1);
    count_unknown("az", 64'(az), 1);
    count_unknown("strobe", 64'(strobe), 1);
    count_unknown("psteer", 64'(psteer), 1);
    count_unknown("nsteer", 64'(nsteer), 1);
    count_unknown("row_select", 64'(row_select), 1);
    count_unknown("row", 64'(row), $bits(row));
    for (int c = 0; c < COLUMNS; c++) begin
      count_unknown($sformatf("code[%0d]", c), 64'(code[c]), 8);
      count_unknown($sformatf("overflow[%0d]", c), 64'(overflow[c]), 1);
    end
    count_unknown("code_valid", 64'(code_valid), 1);
    clock_running = 1'b1;
  end

  // unknown outputs, at every clock after that
  always @(negedge clk) begin
    logic [63:0] outputs;
    outputs = 64'({sample, sample_park, az, strobe, psteer, nsteer, row_select, row,
                   code, overflow, code_valid});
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

  // AZ, STROBE and PSTEER around each rising edge
  // STROBE may rise only on an edge before which AZ was already open, and AZ
  // may close only on an edge before which STROBE was already low. STROBE
  // falls exactly one clock before PSTEER does. They change on the same
  // edges, so a check between edges cannot see the lead.
  int clocks_since_strobe = -1;
  always @(posedge clk)
    if (rst_n) begin
      logic az_before, strobe_before, psteer_before;
      az_before = az;
      strobe_before = strobe;
      psteer_before = psteer;
      #(PERIOD / 4);
      if (strobe_before && !strobe)
        clocks_since_strobe = 0;
      else if (clocks_since_strobe >= 0)
        clocks_since_strobe++;
      if (psteer_before && !psteer) begin
        if (clocks_since_strobe != 1) begin
          failures++;
          $display("FAIL t=%0t: PSTEER fell %0d clocks after STROBE, not one", $time, clocks_since_strobe);
        end
        clocks_since_strobe = -1;
      end
      if (strobe && !strobe_before && az_before) begin
        failures++;
        $display("FAIL t=%0t: STROBE rose on the edge that opened AZ", $time);
      end
      if (az && !az_before && strobe_before) begin
        failures++;
        $display("FAIL t=%0t: AZ closed on the edge that ended STROBE", $time);
      end
      if (strobe && az) begin
        failures++;
        $display("FAIL t=%0t: STROBE with AZ closed", $time);
      end
    end

  // expected code
  // The count that the model gives lies within half a count of
  // ideal + OFFSET - 0.5. Each count in that window maps to a code and flag
  // as the clamp maps it, and the register must hold one of them.
  task automatic check_row(int r);
    for (int c = 0; c < COLUMNS; c++) begin
      real current, ideal, centre;
      int low, high;
      logic match;
      current = row_current[r % 8][c];
      ideal = 256.0 * (current / 100.0 - 1.0);
      centre = ideal + OFFSET - 0.5;
      low  = $rtoi($ceil(centre - 0.5));
      high = $rtoi($floor(centre + 0.5));
      match = 1'b0;
      for (int count = low; count <= high; count++) begin
        int expect_code;
        logic expect_flag;
        expect_code = (count <= 0) ? 0 : ((count > 255) ? 255 : count);
        expect_flag = (count <= 0) || (count > 255);
        if (code[c] === 8'(expect_code) && overflow[c] === expect_flag) match = 1'b1;
      end
      if (!match) begin
        failures++;
        $display("FAIL row %0d column %0d: %0.1f nA gave code %0d flag %b, expected a count of %0d..%0d (ideal %0.2f)",
                 r, c, current, code[c], overflow[c], low, high, ideal);
      end else
        $display("row %0d column %0d: %0.1f nA -> code %0d flag %b (ideal %0.2f)",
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
    wait (clock_running);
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
