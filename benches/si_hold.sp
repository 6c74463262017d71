* si_hold: SI cell droop over a 2 ms hold

* supplies
Vdd vdd 0 {vdd}

* master reference and its line
Iref 0 iref 100n
Cline iref 0 0.2p

* control drives, each through 1 kOhm as from a logic output
* cell (its previous copy, solved at the operating point), park, cell, then
* park for the whole hold
Vs_park s_park_src 0 pwl(0 0 0.5u 0 0.5001u {vdd} 1.5u {vdd} 1.5001u 0 5.5u 0 5.5001u {vdd})
Rs_park s_park_src s_park_in 1k
Vs_cell s_cell_src 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 1.5u 0 1.5001u {vdd} 5.5u {vdd} 5.5001u 0)
Rs_cell s_cell_src s_cell_in 1k
Vidle idle_src 0 0
Ridle idle_src idle_in 1k

* control buffers as in the column
Xb_park s_park s_park_in vdd 0 sg13g2_buf_1
Xb_cell s_cell s_cell_in vdd 0 sg13g2_buf_1
Xb_idle idle idle_in vdd 0 sg13g2_buf_1

* parking cell, N and BUSY open
Xpark vdd 0 iref n_park s_park busy_park n_park si_cell

* cell under test holds into VTL; Vam is an ammeter only
* N carries no wire of its own here: in the drawn core the toggle abuts the SI
* cell's top edge and their N risers meet there, so N's whole route is in the
* two cells' extractions.
Xcell vdd 0 iref n_cell s_cell busy_cell n_cell si_cell
Vam n_toggle n_cell 0
Xcell_toggle vdd 0 n_toggle int vtl idle busy_cell cmp vtl toggle
Rcmp vdd cmp 10k

* idle held gate and floating INT start near their level to help the operating point
.ic v(int)=0.45 v(xpark.g)=0.6
.nodeset v(iref)=0.7 v(xcell.g)=0.7 v(n_cell)=0.7

* nothing switches after 6 us, so the hold runs with a large step
.tran 10n 2.0075m 0 20u
.control
save i(vam)
run
meas tran i_start find i(vam) at=7u
meas tran i_end find i(vam) at=2.007m
let droop_pct = 100*(i_start - i_end)/i_start
print droop_pct
.endc
.end
