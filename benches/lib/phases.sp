* Control of one row conversion as PWL levels, for benches without the logic
* SAMPLE moves from the parking cell to the column cell at 1 us and back at
* 5 us. Reset runs to 7.4 us with AZ open from 7.375 us, the fixed time to
* 13.8 us with STROBE released at 13.775 us, and the fixed current to 20.4 us. Edges take 1 ns, as the logic's
* outputs do, and every line has 1 kOhm of source and 10 fF of wire: with
* 100 ps edges from 50 Ohm one sample of colmatch stopped at slow_cold with
* "timestep too small" on a buffer's output.
.subckt phases VDD VSS SAMPLE PARK AZ STROBE PSTEER NSTEER
Vsample sample_src VSS pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
Rsample sample_src SAMPLE 1k
Csample SAMPLE VSS 10f
Vpark park_src VSS pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd})
Rpark park_src PARK 1k
Cpark PARK VSS 10f
Vaz az_src VSS pwl(0 {vdd} 7.375u {vdd} 7.376u 0 20.4u 0 20.401u {vdd})
Raz az_src AZ 1k
Caz AZ VSS 10f
Vstrobe strobe_src VSS pwl(0 0 7.4u 0 7.401u {vdd} 13.775u {vdd} 13.776u 0)
Rstrobe strobe_src STROBE 1k
Cstrobe STROBE VSS 10f
Vpsteer psteer_src VSS pwl(0 0 7.4u 0 7.401u {vdd} 13.8u {vdd} 13.801u 0)
Rpsteer psteer_src PSTEER 1k
Cpsteer PSTEER VSS 10f
Vnsteer nsteer_src VSS pwl(0 0 7.4u 0 7.401u {vdd} 20.4u {vdd} 20.401u 0)
Rnsteer nsteer_src NSTEER 1k
Cnsteer NSTEER VSS 10f
.ends phases
