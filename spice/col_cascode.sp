* column PMOS double cascode with its P steering pair and test current switch
.subckt col_cascode VDD VSS COL P INT VTL PSTEER TESTI TEST

* signal path
xc1 mid vb1 COL VDD sg13_lv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u       $ long channel, high gm*ro
xc2 P vb2 mid VDD sg13_lv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u         $ long channel, high gm*ro

* bias of the upper cascode
* The drop below VDD is a thick-oxide and a thin-oxide device in triode, both
* gated by VSS. The thick one grows at slow_cold and the thin one at
* fast_hot, which keeps the drop near 0.2 V at every corner with the lv sink.
xb1r y1a VSS VDD VDD sg13_hv_pmos w=0.3u l=1.1u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ pixel headroom drop
xb1s y1 VSS y1a VDD sg13_lv_pmos w=0.15u l=3.6u as=0.06p ad=0.06p ps=1.1u pd=1.1u   $ pixel headroom drop
xb1d vb1 vb1 y1 VDD sg13_lv_pmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u       $ xc1 replica, same density
xb1n vb1 VDD VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.06p ad=0.06p ps=1.1u pd=1.1u   $ 0.5 uA sink

* bias of the lower cascode
xb2r y2a VSS VDD VDD sg13_hv_pmos w=0.3u l=1.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u   $ drop of pixel and xc1
xb2s y2 VSS y2a VDD sg13_lv_pmos w=0.15u l=7u as=0.06p ad=0.06p ps=1.1u pd=1.1u     $ drop of pixel and xc1
xb2d vb2 vb2 y2 VDD sg13_lv_pmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u       $ xc2 replica, same density
xb2n vb2 VDD VSS VSS sg13_lv_nmos w=0.15u l=40u as=0.06p ad=0.06p ps=1.1u pd=1.1u   $ 0.5 uA sink

* P steering pair
* Short switches keep the channel charge near 0.4 fC, well under one LSB. The charge of the
* INT switch leaving at clock 256 that goes to P drains into VTL through its partner.
* At 0.5 um the INT switch lost 0.05 % of P's current 71 mV above INT's peak at
* slow_cold; 1 um moved that to 104 mV. With V_M re-centred 19 mV higher it is 85 mV
* (65 mV with bcs MIM), still clear of the switch's threshold spread.
Xp_int P gate_pint INT VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ flat 85 mV above INT peak at slow_cold
Xp_vtl P gate_pvtl VTL VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches INT switch

* P gates, break-before-make
Xpinv_p psteer_b PSTEER VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xpinv_n psteer_b PSTEER VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xpi_p1 pi_mid psteer_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xpi_p2 gate_pint gate_pvtl pi_mid VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xpi_n1 gate_pint psteer_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xpi_n2 gate_pint gate_pvtl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xpv_p1 pv_mid PSTEER VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xpv_p2 gate_pvtl gate_pint pv_mid VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xpv_n1 gate_pvtl PSTEER VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xpv_n2 gate_pvtl gate_pint VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic

* test current switch
* Thick oxide, so that the switch adds no leakage to the column when off.
xtp COL testb TESTI VDD sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ low off leakage
xti testb TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum inverter
xtip testb TEST VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.24p ad=0.24p ps=2u pd=2u  $ minimum inverter

.ends col_cascode
