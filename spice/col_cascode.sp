* column PMOS double cascode with test current switch
.subckt col_cascode VDD VSS COL P TESTI TEST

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

* test current switch
* Thick oxide, so that the switch adds no leakage to the column when off.
xtp COL testb TESTI VDD sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ low off leakage
xti testb TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u $ minimum inverter
xtip testb TEST VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.24p ad=0.24p ps=2u pd=2u  $ minimum inverter

* estimated wire loads
cw_mid mid VSS 5f
cw_vb1 vb1 VSS 10f
cw_vb2 vb2 VSS 10f
cw_p P VSS 10f
cw_testb testb VSS 3f
.ends col_cascode
