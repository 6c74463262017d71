// Code register of one column. A two-stage synchroniser watches the
// comparator only while the fixed current runs, so both stages sit on a gated
// clock. They are preset to 1 on the last clock of the fixed time: a column
// whose comparator has already fallen then still shows a fall, and a stale
// low left from the previous row can never hide one. The code register loads
// once a row, on the first synchronised low, and clamps with the overflow bit.
module column_code (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              cmp,
  input  logic              preset,       // last clock of the fixed time
  input  logic              sampling,     // fixed current running
  input  logic              last_clock,   // last clock of the fixed current
  input  logic signed [9:0] count,        // shared counter
  output logic [7:0]        code,
  output logic              overflow
);
  logic sync_clk, code_clk;
  logic stage1, stage2;
  logic loaded;
  logic fall;
  logic load_now;

  clock_gate sync_gate (.clk(clk), .enable(preset | sampling), .gated_clk(sync_clk));

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) begin
      stage1 <= 1'b1;
      stage2 <= 1'b1;
    end else if (preset) begin
      stage1 <= 1'b1;
      stage2 <= 1'b1;
    end else begin
      stage1 <= cmp;
      stage2 <= stage1;
    end

  // first low at the second stage, once a row
  assign fall = sampling & ~stage2 & ~loaded;
  assign load_now = fall | (sampling & last_clock & ~loaded);

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n)
      loaded <= 1'b0;
    else if (preset)
      loaded <= 1'b0;
    else if (load_now)
      loaded <= 1'b1;

  clock_gate code_gate (.clk(clk), .enable(load_now), .gated_clk(code_clk));

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n) begin
      code     <= 8'd0;
      overflow <= 1'b0;
    end else if (!fall) begin
      // no fall within the fixed current: above range
      code     <= 8'd255;
      overflow <= 1'b1;
    end else if (count <= 0) begin
      code     <= 8'd0;
      overflow <= 1'b1;
    end else if (count > 10'sd255) begin
      code     <= 8'd255;
      overflow <= 1'b1;
    end else begin
      code     <= count[7:0];
      overflow <= 1'b0;
    end
endmodule
