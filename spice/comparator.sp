* auto-zeroed inverter-chain comparator
.subckt comparator VDD VSS INT VTL AZ STROBE CMP Y1 Y1F Y2 Y2F

* first inverter, drawn exactly like the VTL replica in the toggle
Xa_n Y1 INT VSS VSS sg13_lv_nmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal n/p holds V_M flat
Xa_p Y1 INT VDD VDD sg13_lv_pmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ current sets ramp delay

* auto-zero T-switch on INT
* The midpoint is held at VTL while AZ is low, so the INT side never sees more
* than the swing of INT above V_M and stays far below one LSB of leakage.
* Both auto-zero switches return to their own port (Y1F, Y2F) rather than to the
* stage output, so a testbench can break each loop there. The column joins each pair.
Xaz_in INT AZ az_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ low injection
Xaz_out az_mid AZ Y1F VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ low injection
Xaz_tie az_mid az_b VTL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ midpoint to VTL
Xazi_p az_b AZ VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ logic
Xazi_n az_b AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ logic

* strobe clamp on the first-stage output
Xstb Y1 STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ outruns inverter pull-up

* second stage, AC-coupled and auto-zeroed
* vx floats at about 0.05 V through the fixed time, so its switch is thick oxide.
* An sg13_lv switch there leaked enough at fast_hot to move vx by 50 mV and fire early.
Xcc Y1 vx cap_cmim w=7u l=7u $ minimum MIM, 30x stage input
Xb_n Y2 vx VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small load on Y1
Xb_p Y2 vx VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small load on Y1
Xaz2 vx AZ Y2F VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, holds vx

* output stage, NOR with AZ holds CMP high in reset
Xc_p1 vw_mid AZ VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts crowbar in reset
Xc_p2 vw Y2 vw_mid VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high trip, light Y2 load
Xc_n1 vw Y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, high trip
Xhold vw AZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold device
Xo_p CMP vw VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives gate and flip-flop
Xo_n CMP vw VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives gate and flip-flop

* estimated wire loads
Cw_int INT VSS 5f
Cw_y1 Y1 VSS 1f
Cw_vx vx VSS 1f
Cw_y2 Y2 VSS 1f
Cw_cmp CMP VSS 5f
.ends comparator
