* N steering, VTL replica and integrating capacitor
.subckt toggle VDD VSS N INT VTL NSTEER BUSY CMP VTLG

* VTL replica, drawn exactly like the comparator's first inverter so VTL tracks V_M
* Its gate comes out as VTLG so that the loop-gain bench can break the replica's
* loop. The column joins VTLG to VTL.
Xrep_n VTL VTLG VSS VSS sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ same as first inverter
Xrep_p VTL VTLG VDD VDD sg13_lv_pmos w=1.05u l=1u as=0.357p ad=0.357p ps=2.78u pd=2.78u $ same as first inverter

* N steering pair
Xn_int N gate_nint INT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low injection, 100 nA drop
Xn_vtl N gate_nvtl VTL VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches INT switch

* local gate, N on INT while NSTEER and CMP
Xna_p1 nsel_b NSTEER VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xna_p2 nsel_b CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xna_n1 nsel_b NSTEER na_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
Xna_n2 na_mid CMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
Xns_p nsel nsel_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xns_n nsel nsel_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic

* N gates, break-before-make, VTL side also released by BUSY
Xni_p1 ni_mid nsel_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xni_p2 gate_nint gate_nvtl ni_mid VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair
Xni_n1 gate_nint nsel_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xni_n2 gate_nint gate_nvtl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xnv_p1 nv_mid1 nsel VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series triple
Xnv_p2 nv_mid2 BUSY nv_mid1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series triple
Xnv_p3 gate_nvtl gate_nint nv_mid2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series triple
Xnv_n1 gate_nvtl nsel VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xnv_n2 gate_nvtl BUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic
Xnv_n3 gate_nvtl gate_nint VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic

* C_INT, 4 x 1.60 pF in an 18.6 um wide column
Xcint1 INT VSS cap_cmim w=18.6u l=57.2u $ C_INT quarter
Xcint2 INT VSS cap_cmim w=18.6u l=57.2u $ C_INT quarter
Xcint3 INT VSS cap_cmim w=18.6u l=57.2u $ C_INT quarter
Xcint4 INT VSS cap_cmim w=18.6u l=57.2u $ C_INT quarter
.ends toggle
