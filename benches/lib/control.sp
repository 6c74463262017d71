* Two-column conversion control, co-simulated in Icarus through d_cosim

* CLK is a digital node. Logic thresholds sit at one level, because an
* adc_bridge between its two levels hands Icarus an unknown that counts as a
* clock edge. No node may be named v alone: ngspice's measures then read v(x)
* as that vector.
.subckt control2 VDD VSS CLK RST_N CMP0 CMP1
+ SAMPLE0 SAMPLE1 SAMPLE_PARK AZ STROBE PSTEER NSTEER SEL0_N SEL1_N VALID
+ CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5 CODE0_6 CODE0_7 OVF0
+ CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5 CODE1_6 CODE1_7 OVF1
* CMP reaches the synchroniser 0.1 ns after it crosses half the rail, as a
* flip-flop's input sees its wire; the bridges' default of 1 ns would be a
* tenth of a count on every code.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
* The logic's outputs rise in 1 ns, as a flip-flop driving its wire to the
* kit buffer does; 100 ps edges stalled the time step at fast_hot.
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
* The logic's outputs follow each clock edge by 1 ns, as the product's
* flip-flops do. d_cosim cannot step back: see clock_reset for how no step
* has to be cut back to an edge.
.model logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/rtl/cosim.vvp"]

* vectors are listed most significant bit first
* estimated wire from each comparator to the logic's synchroniser input; it
* also keeps the bridge's threshold crossing slower than the comparator's own
* edge, where the time step had collapsed
Rwire_cmp0 CMP0 cmp0_wire 10k
Cwire_cmp0 cmp0_wire VSS 20f
Rwire_cmp1 CMP1 cmp1_wire 10k
Cwire_cmp1 cmp1_wire VSS 20f
Ain [cmp1_wire cmp0_wire RST_N] [d_cmp1 d_cmp0 d_rst_n] to_logic
Alogic [d_cmp1 d_cmp0 d_rst_n CLK]
+ [d_valid d_ovf1 d_c1_7 d_c1_6 d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0
+  d_ovf0 d_c0_7 d_c0_6 d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0
+  d_sel1_n d_sel0_n d_nsteer d_psteer d_strobe d_az d_park d_sample1 d_sample0] logic
Aout [d_sample0 d_sample1 d_park d_az d_strobe d_psteer d_nsteer d_sel0_n d_sel1_n d_valid]
+ [SAMPLE0 SAMPLE1 SAMPLE_PARK AZ STROBE PSTEER NSTEER SEL0_N SEL1_N VALID] to_analog
Acode [d_c0_0 d_c0_1 d_c0_2 d_c0_3 d_c0_4 d_c0_5 d_c0_6 d_c0_7 d_ovf0
+      d_c1_0 d_c1_1 d_c1_2 d_c1_3 d_c1_4 d_c1_5 d_c1_6 d_c1_7 d_ovf1]
+ [CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4 CODE0_5 CODE0_6 CODE0_7 OVF0
+  CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4 CODE1_5 CODE1_6 CODE1_7 OVF1] to_analog
.ends control2

* 40 MHz counter clock and power-on reset. The clock reaches only the
* co-simulated logic, so it is a digital oscillator: an analog clock would
* hold every time step to its edges (twenty times the time points) while no
* analog block sees it. Its rising edges fall at 10 ns + n x 25 ns.
.subckt clock_reset VDD VSS CLK RST_N release=100n
Aclock VSS CLK counter_clock
.model counter_clock d_osc cntl_array=[-1 1] freq_array=[40Meg 40Meg]
+ duty_cycle=0.5 init_phase=36 rise_delay=1p fall_delay=1p
Vreset reset_src VSS pwl(0 0 {release} 0 {release+1n} {vdd})
Rreset reset_src RST_N 50

* The analog solver gets a time point 0.5 ns after every rising edge.
* d_cosim runs Icarus only on an accepted step, so without these points a
* step that crossed an edge ended up to 10 ns after it. Where the logic
* answered that edge more than its 1 ns delay back, d_cosim cut the step back
* to the edge, and a cut step rejected once more landed before the edge that
* Icarus had already passed ("time reversal in Icarus Shim", at slow_cold on
* the first edge after reset). A sawtooth that repeats every clock puts the
* breakpoints there; it drives nothing but its own load. With the points on
* the edges themselves, the whole-circuit bench stopped with "timestep too
* small" 1 ns after the edge that ends the power-up samples.
Vedge edge_mark VSS pwl(0 0 10.5n 0 35.5n 1 r=10.5n)
Redge edge_mark VSS 1Meg
.ends clock_reset
