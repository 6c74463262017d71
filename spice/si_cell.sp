* cascoded NMOS switched-current cell
.subckt si_cell VDD VSS IREF N SAMPLE BUSY NF

* memory transistor and hold capacitor
* The frozen sampling noise goes as sqrt(kT C_G) / (tau I_REF) at a given
* settling time constant, so M1 runs at a low gm/Id (about 10 /V) with a small C_G.
Xm1 ca g VSS VSS sg13_hv_nmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low gm/Id, long for high ro
Xcg g VSS cap_cmim w=18.6u l=16.5u $ C_G, full column width, settles to 0.07 % at slow_cold

* cascode
Xm2 N vw ca VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=6.68u pd=2.38u $ wide, weak inversion, low drain area

* cascode bias
Xbp vw VSS VDD VDD sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.3 uA
Xbn vw vw VSS VSS sg13_hv_nmos w=3u l=32u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ long, keeps ca near 0.23 V at slow_cold
Xcw vw VSS cap_cmim w=8u l=8u $ holds vw through switch edges

* switch well
* The n-well of the three switches sits at vn, a replica of M1's gate level.
* Diffusion leakage at 85 C is saturated a few U_T into reverse bias, so a well
* 0.1 V above the held gate pushed it up; at the gate's own level the drain
* junction on g carries almost nothing. vn lies within 1 mV of g at fast_hot,
* 15 mV below it at typical and 37 mV below it at slow_cold, where so small a
* forward bias passes no current that matters.
Xwp vn VSS VDD VDD sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.3 uA, as Xbp
Xwn vn vn VSS VSS sg13_hv_nmos w=9u l=20u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ M1's length, width for its level at fast_hot
Xcn vn VSS cap_cmim w=8u l=8u $ holds vn through switch edges

* gate switch and dummy
* The gate switch returns to its own port NF rather than to N, so a testbench
* can break the sampling loop there. The column joins NF to N.
* The dummy is not half the switch. While the gate switch turns off, the
* sampling loop takes back most of its channel charge, so a half-size dummy
* overcorrects: beside a 0.4 um switch, 0.2 um of dummy left the copy error at
* slow_cold 0.04 % lower than 0.15 um did. It stays at the minimum width.
Xsg g gate_b NF vn sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ wide, keeps the copy error near -0.1 %
Xsd g gate g vn sg13_hv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy, minimum width

* sample switch
Xss N sample_b IREF vn sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.87u pd=1.87u $ low drop at slow_cold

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

.ends si_cell
