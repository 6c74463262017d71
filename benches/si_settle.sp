* si_settle: SI cell settling after a hand-over from a mismatched neighbour

* supplies
Vdd vdd 0 {vdd}

* master reference and its line
Iref 0 iref 100n
Cline iref 0 0.2p

* The neighbour samples IREF plus 3 nA, then IREF minus 3 nA. Each offset moves
* its held V_GS by about 3 mV (gm near 1.04 uS), which stands in for a 3-sigma
* M1 mismatch in either direction. The offset is off whenever the cell under
* test samples.
Ioffset 0 iref pwl(0 0 1.5u 0 1.5001u 3n 5.5u 3n 5.5001u 0 12u 0 12.0001u -3n 16u -3n 16.0001u 0)

* sample sequence on the 25 ns grid, every control drive through 1 kOhm as
* from a logic output
* cell: previous copy from the operating point, 4 us after neighbour high,
* 4 us after neighbour low, 40 us reference copy
Vs_park s_park_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.5u {vdd} 1.5001u 0 9.5u 0 9.5001u {vdd} 12u {vdd} 12.0001u 0 20u 0 20.0001u {vdd} 22.5u {vdd} 22.5001u 0 62.5u 0 62.5001u {vdd})
Rs_park s_park_src s_park_in 1k
Vs_neigh s_neigh_src 0 pwl(0 0 1.5u 0 1.5001u {vdd} 5.5u {vdd} 5.5001u 0 12u 0 12.0001u {vdd} 16u {vdd} 16.0001u 0)
Rs_neigh s_neigh_src s_neigh_in 1k
Vs_cell s_cell_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 5.5u 0 5.5001u {vdd} 9.5u {vdd} 9.5001u 0 16u 0 16.0001u {vdd} 20u {vdd} 20.0001u 0 22.5u 0 22.5001u {vdd} 62.5u {vdd} 62.5001u 0)
Rs_cell s_cell_src s_cell_in 1k
Vidle idle_src 0 0
Ridle idle_src idle_in 1k

* control buffers as in the column
Xb_park s_park s_park_in vdd 0 sg13g2_buf_1
Xb_neigh s_neigh s_neigh_in vdd 0 sg13g2_buf_1
Xb_cell s_cell s_cell_in vdd 0 sg13g2_buf_1
Xb_idle idle idle_in vdd 0 sg13g2_buf_1

* parking cell, N and BUSY open
Xpark vdd 0 iref n_park s_park busy_park n_park si_cell

* neighbour column, replica gate joined to VTL as in the column
Xneigh vdd 0 iref n_neigh s_neigh busy_neigh n_neigh si_cell
Xneigh_toggle vdd 0 n_neigh int_neigh vtl_neigh idle busy_neigh cmp_neigh vtl_neigh toggle
Rcmp_neigh vdd cmp_neigh 10k

* cell under test holds into VTL between samples; Vam is an ammeter only
* N carries no wire of its own here: in the drawn core the toggle abuts the SI
* cell's top edge and their N risers meet there, so N's whole route is in the
* two cells' extractions.
Xcell vdd 0 iref n_cell s_cell busy_cell n_cell si_cell
Vam n_toggle n_cell 0
Xcell_toggle vdd 0 n_toggle int vtl idle busy_cell cmp vtl toggle
Rcmp vdd cmp 10k

* idle held gates and floating INT nets start near their level to help the
* operating point
.ic v(int)=0.45 v(int_neigh)=0.45 v(xneigh.g)=0.6 v(xpark.g)=0.6
.nodeset v(iref)=0.7 v(xcell.g)=0.7 v(n_cell)=0.7

.tran 5n 64.5u
.control
save i(vam)
run
meas tran i_high avg i(vam) from=11u to=11.5u
meas tran i_low avg i(vam) from=21.5u to=22u
meas tran i_long avg i(vam) from=64u to=64.5u
let error_high = 100*abs(i_high - i_long)/i_long
let error_low = 100*abs(i_low - i_long)/i_long
let settle_error_pct = max(error_high, error_low)
print error_high error_low settle_error_pct
.endc
.end
