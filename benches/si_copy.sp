* si_copy: SI cell copies IREF after a neighbour and delivers into its toggle

* supplies
Vdd vdd 0 {vdd}

* master reference and its line
Iref 0 iref 100n
Cline iref 0 0.2p

* control drives, each through 1 kOhm as from a logic output
* sample sequence on the 25 ns grid: cell (its previous copy, solved at the
* operating point), park, neighbour, cell, park
Vs_park s_park_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.5u {vdd} 1.5001u 0 9.5u 0 9.5001u {vdd})
Rs_park s_park_src s_park_in 1k
Vs_neigh s_neigh_src 0 pwl(0 0 1.5u 0 1.5001u {vdd} 5.5u {vdd} 5.5001u 0)
Rs_neigh s_neigh_src s_neigh_in 1k
Vs_cell s_cell_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 5.5u 0 5.5001u {vdd} 9.5u {vdd} 9.5001u 0)
Rs_cell s_cell_src s_cell_in 1k

* steering: P lifts INT from 6 us, N alone discharges it from 10 us
Vpsteer psteer_src 0 pwl(0 0 6u 0 6.0001u {vdd} 10u {vdd} 10.0001u 0)
Rpsteer psteer_src psteer_in 1k
Vnsteer nsteer_src 0 pwl(0 0 10u 0 10.0001u {vdd})
Rnsteer nsteer_src nsteer_in 1k
Vidle idle_src 0 0
Ridle idle_src idle_in 1k

* control buffers as in the column
Xb_park s_park s_park_in vdd 0 sg13g2_buf_1
Xb_neigh s_neigh s_neigh_in vdd 0 sg13g2_buf_1
Xb_cell s_cell s_cell_in vdd 0 sg13g2_buf_1
Xb_psteer psteer psteer_in vdd 0 sg13g2_buf_1
Xb_nsteer nsteer nsteer_in vdd 0 sg13g2_buf_1
Xb_idle idle idle_in vdd 0 sg13g2_buf_1

* parking cell, N and BUSY open
Xpark vdd 0 iref n_park s_park busy_park n_park si_cell

* neighbour column, replica gate joined to VTL as in the column
Xneigh vdd 0 iref n_neigh s_neigh busy_neigh n_neigh si_cell
Xneigh_toggle vdd 0 n_neigh int_neigh vtl_neigh idle busy_neigh cmp_neigh vtl_neigh toggle
Rcmp_neigh vdd cmp_neigh 10k

* cell under test; Vam is an ammeter only
* N carries no wire of its own here: in the drawn core the toggle abuts the SI
* cell's top edge and their N risers meet there, so N's whole route is in the
* two cells' extractions.
Xcell vdd 0 iref n_cell s_cell busy_cell n_cell si_cell
Vam n_toggle n_cell 0
Xcell_toggle vdd 0 n_toggle int vtl nsteer busy_cell cmp vtl toggle
Rcmp vdd cmp 10k
Ipix vdd col_cell 300n
Xcell_cascode vdd 0 col_cell p_cell int vtl psteer vdd idle col_cascode

* INT starts near V_M, where the comparator would leave it, and the held
* gates of the idle cells start near their level to help the operating point
.ic v(int)=0.45 v(int_neigh)=0.45 v(xneigh.g)=0.6 v(xpark.g)=0.6
.nodeset v(iref)=0.7 v(xcell.g)=0.7 v(n_cell)=0.7

.tran 2n 21.2u
.control
save i(vam) v(int)
run
meas tran t_start when v(int)=0.59 fall=1
meas tran t_stop when v(int)=0.47 fall=1
meas tran i_copy avg i(vam) from=$&t_start to=$&t_stop
let copy_error_pct = 100*(i_copy - 100e-9)/100e-9
print copy_error_pct

* the copy's change with INT's level, from the upper and lower halves of the fall
meas tran t_mid when v(int)=0.53 fall=1
meas tran i_upper avg i(vam) from=$&t_start to=$&t_mid
meas tran i_lower avg i(vam) from=$&t_mid to=$&t_stop
let copy_slope_pct_per_v = 100*(i_upper - i_lower)/i_copy/0.06
print copy_slope_pct_per_v
.endc
.end
