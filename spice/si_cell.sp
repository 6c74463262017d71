* cascoded NMOS switched-current cell
.subckt si_cell VDD VSS IREF N SAMPLE BUSY

* memory transistor and hold capacitor
Xm1 ca g VSS VSS sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long, deep saturation, high ro
Xcg g VSS cap_cmim w=22u l=22u $ C_G, sets settling and droop

* cascode
Xm2 N vw ca VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=6.68u pd=2.38u $ wide, weak inversion, low drain area

* bias and switch well
* The n-well of both switches sits at vw, a replica of the diode level plus
* 0.1 to 0.17 V. The small reverse bias cuts the junction leakage into g at fast_hot
* and the low body bias lets the PMOS switches conduct at slow_cold.
Xbp vw VSS VDD VDD sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.3 uA
Xbn vw vw VSS VSS sg13_hv_nmos w=3u l=16u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ diode level plus margin
Xcw vw VSS cap_cmim w=8u l=8u $ holds vw through switch edges

* gate switch and dummy
Xsg g gate_b N vw sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small charge and leakage
Xsd g gate g vw sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy, minimum width

* sample switch
Xss N sample_b IREF vw sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.87u pd=1.87u $ low drop at slow_cold

* local delay
Xd1p d1 SAMPLE VDD VDD sg13_lv_pmos w=0.15u l=4.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd1n d1 SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd2p d2 d1 VDD VDD sg13_lv_pmos w=0.15u l=4.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd3p d3 d2 VDD VDD sg13_lv_pmos w=0.15u l=4.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd3n d3 d2 VSS VSS sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd4p d4 d3 VDD VDD sg13_lv_pmos w=0.15u l=4.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd4n d4 d3 VSS VSS sg13_lv_nmos w=0.15u l=9u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow stage
Xd5p d5 d4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ edge restore
Xd5n d5 d4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ edge restore
Xd6p delayed d5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ edge restore
Xd6n delayed d5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ edge restore

* gate switch enable, SAMPLE and a short tap
* The gate switch closes a few ns after the sample switch, once the toggle has
* released N from VTL, and opens at once when SAMPLE falls.
Xtp tap d1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xtn tap d1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
Xga1 gate_b SAMPLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xga2 gate_b tap VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xga3 gate_b SAMPLE ga_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xga4 ga_mid tap VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xgi1 gate gate_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xgi2 gate gate_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic

* sample switch enable, SAMPLE or delayed
Xso1 so_mid SAMPLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xso2 sample_b delayed so_mid VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xso3 sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
Xso4 sample_b delayed VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ logic
Xbi1 BUSY sample_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives toggle gates
Xbi2 BUSY sample_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives toggle gates

* estimated wire loads
Cw_g g VSS 3f
Cw_ca ca VSS 2f
Cw_n N VSS 2f
Cw_iref IREF VSS 5f
Cw_vw vw VSS 4f
Cw_gate_b gate_b VSS 1f
Cw_tap tap VSS 1f
Cw_gate gate VSS 1f
Cw_sample_b sample_b VSS 1f
Cw_busy BUSY VSS 3f
.ends si_cell
