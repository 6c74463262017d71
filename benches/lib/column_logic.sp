* The column's own logic as kit cells, for the power bench: the gated
* synchroniser, the loaded flag and the code register of column_code.sv with
* their two clock gates, mapped by hand. The shared counter is outside.
* The clamp and the load on the last clock of the fixed current are left out,
* so the code flops take COUNT as it stands and the flag flop takes stage2,
* and the codes are not those of column_code.sv. Leaving them out overstates
* the switching. The last-clock load fires only in a row whose comparator
* never falls, and with the clamp the code flops' inputs sit at 255 until the
* fall rather than follow every count. These cells alone, at typical with the
* counter bits toggling for 20 us, drew 3.11 uW as mapped here and 2.45 uW
* with the clamp (sg13g2_a21o_1 before each code flop) and the last-clock load.
.subckt column_logic VDD VSS CLK RST_N CMP PRESET DISCHARGING
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 OVERFLOW

* synchroniser on a clock gated to the fixed current
Xsync_enable sync_enable PRESET DISCHARGING VDD VSS sg13g2_or2_1
Xsync_gate sync_clk CLK sync_enable VDD VSS sg13g2_lgcp_1
Xd1 d1 PRESET CMP VDD VSS sg13g2_or2_1
Xstage1 stage1 stage1_n sync_clk d1 RST_N VDD VSS sg13g2_dfrbp_1
Xd2 d2 PRESET stage1 VDD VSS sg13g2_or2_1
Xstage2 stage2 stage2_n sync_clk d2 RST_N VDD VSS sg13g2_dfrbp_1

* loaded flag and the load enable
Xfall fall stage2_n loaded_n DISCHARGING VDD VSS sg13g2_and3_1
Xhold_n hold_n loaded fall VDD VSS sg13g2_nor2_1
Xloaded_d loaded_d PRESET hold_n VDD VSS sg13g2_nor2_1
Xloaded loaded loaded_n sync_clk loaded_d RST_N VDD VSS sg13g2_dfrbp_1

* code register, clocked once a row
Xcode_gate code_clk CLK fall VDD VSS sg13g2_lgcp_1
Xc0 CODE0 c0_n code_clk COUNT0 RST_N VDD VSS sg13g2_dfrbp_1
Xc1 CODE1 c1_n code_clk COUNT1 RST_N VDD VSS sg13g2_dfrbp_1
Xc2 CODE2 c2_n code_clk COUNT2 RST_N VDD VSS sg13g2_dfrbp_1
Xc3 CODE3 c3_n code_clk COUNT3 RST_N VDD VSS sg13g2_dfrbp_1
Xc4 CODE4 c4_n code_clk COUNT4 RST_N VDD VSS sg13g2_dfrbp_1
Xc5 CODE5 c5_n code_clk COUNT5 RST_N VDD VSS sg13g2_dfrbp_1
Xc6 CODE6 c6_n code_clk COUNT6 RST_N VDD VSS sg13g2_dfrbp_1
Xc7 CODE7 c7_n code_clk COUNT7 RST_N VDD VSS sg13g2_dfrbp_1
Xovf OVERFLOW ovf_n code_clk stage2 RST_N VDD VSS sg13g2_dfrbp_1

* estimated wire loads
Cw_sync_clk sync_clk VSS 5f
Cw_code_clk code_clk VSS 10f
.ends column_logic
