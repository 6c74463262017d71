* auto-zeroed inverter-chain comparator
.subckt comparator VDD VSS INT VTL AZ STROBE CMP Y1 Y1F Y2 Y2F

* first inverter, drawn exactly like the VTL replica in the toggle
* Its current sets how fast Y1 can follow the ramp, which is most of the delay. At
* 0.6/0.6 um and L = 1.5 um it drew 3.1 uA and gave 41 ns at slow_cold as drawn.
* The wider P puts V_M about 20 mV higher, clear of 420 mV at ff, 85 C and 1.14 V.
Xa_n Y1 INT VSS VSS sg13_lv_nmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 6.6 uA at V_M, typical
Xa_p Y1 INT VDD VDD sg13_lv_pmos w=1.05u l=1u as=0.357p ad=0.357p ps=2.78u pd=2.78u $ P/N 1.3 sets V_M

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
* The switch is a T like the first stage's, with its midpoint held at VTL once AZ falls.
* Y2F then no longer couples onto vx while Y2 swings at the trip, which cost about
* 0.7 ns of delay at slow_cold as drawn, and VTL sits close to vx's own auto-zero level.
Xcc Y1 vx cap_cmim w=7u l=7u $ 30x stage input, 5u and 9u gave no less delay
Xb_n Y2 vx VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small load on Y1
Xb_p Y2 vx VDD VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small load on Y1
Xaz2 vx AZ az2_mid VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, holds vx
* The dummy on az_b takes back the switch's own kick on vx when AZ falls. A half-size
* dummy would cancel it, but 0.3 um is the thick-oxide minimum width, so this one leaves
* vx about as far above its auto-zero level as the switch alone left it below. The
* early bias takes back part of the ramp delay: 23.3 to 17.3 ns at slow_cold as drawn,
* and -3.4 to -14.8 ns at fast_hot.
Xaz2_dum vx az_b vx VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same size as the switch
Xaz2_out az2_mid AZ Y2F VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ low injection
Xaz2_tie az2_mid az_b VTL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ midpoint to VTL

* hold latch, set by AZ and reset by STROBE
* With AZ alone on the NOR, Y1 drifted above V_M in the clock between AZ and STROBE
* and CMP fell, so N joined INT late. hold now stays high from AZ until STROBE rises
* and low from then until the next AZ, so CMP is also free in the last clock of the
* fixed time, after STROBE has fallen. The control's reset value of AZ sets it at power-up.
Xreset_p hold STROBE hold_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gates only
Xloop_p hold_mid hold_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gates only
Xreset_n hold STROBE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, hold falls 0.1 to 0.2 ns after STROBE
Xloop_n hold hold_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gates only
Xset_p hold_b AZ hold_b_mid VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, light load on AZ
Xloop_b_p hold_b_mid hold VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gates only
Xset_n hold_b AZ VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, light load on AZ
Xloop_b_n hold_b hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, drives gates only

* output stage, NOR with hold keeps CMP high from reset until STROBE
Xc_p1 vw_mid hold VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts crowbar in reset
Xc_p2 vw Y2 vw_mid VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high trip, light Y2 load
Xc_n1 vw Y2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, high trip
Xhold vw hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold device
Xo_p CMP vw VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives gate and flip-flop
Xo_n CMP vw VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives gate and flip-flop
.ends comparator
