`timescale 1ns/1ps
// Two-column control for the transistor benches, with one input and one output
// vector because d_cosim maps ports by position.
//   inputs:  {cmp[1:0], rst_n, clk}
//   outputs: {code_valid, overflow1, code1, overflow0, code0, sel_n[1:0],
//             nsteer, psteer, strobe, az, sample_park, sample[1:0]}
module cosim_top (
  input  logic [3:0]  inputs,
  output logic [27:0] outputs
);
  logic [1:0] sample;
  logic sample_park, az, strobe, psteer, nsteer, row_select, code_valid;
  logic [6:0] row;
  logic [1:0][7:0] code;
  logic [1:0] overflow;

  converter_control #(.COLUMNS(2)) control (
    .clk(inputs[0]), .rst_n(inputs[1]), .cmp(inputs[3:2]),
    .sample, .sample_park, .az, .strobe, .psteer, .nsteer, .row_select, .row,
    .code, .overflow, .code_valid
  );

  // rows 0 and 1 of the bench's array; low selects
  logic [1:0] sel_n;
  assign sel_n[0] = ~(row_select && row == 7'd0);
  assign sel_n[1] = ~(row_select && row == 7'd1);

  // a line in the simulator's log for each converted row
  always @(posedge code_valid)
    $display("control: row %0d codes %0d %0d flags %b %b",
             (row == 7'd0) ? 7'd127 : row - 7'd1, code[0], code[1], overflow[0], overflow[1]);

  assign outputs = {code_valid, overflow[1], code[1], overflow[0], code[0], sel_n,
                    nsteer, psteer, strobe, az, sample_park, sample};
endmodule
