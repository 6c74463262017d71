* Control of one row conversion as PWL levels, for benches without the logic
* SAMPLE moves from the parking cell to the column cell at 1 us and back at
* 5 us. Reset runs to 7.4 us with AZ open from 7.375 us, the fixed time to
* 13.8 us, and the fixed current to 20.4 us. Edges are 100 ps and every source
* has 50 Ohm.
.subckt phases VDD VSS SAMPLE PARK AZ STROBE PSTEER NSTEER
Vsample sample_src VSS pwl(0 0 1u 0 1.0001u {vdd} 5u {vdd} 5.0001u 0)
Rsample sample_src SAMPLE 50
Vpark park_src VSS pwl(0 {vdd} 1u {vdd} 1.0001u 0 5u 0 5.0001u {vdd})
Rpark park_src PARK 50
Vaz az_src VSS pwl(0 {vdd} 7.375u {vdd} 7.3751u 0 20.4u 0 20.4001u {vdd})
Raz az_src AZ 50
Vstrobe strobe_src VSS pwl(0 0 7.4u 0 7.4001u {vdd} 13.8u {vdd} 13.8001u 0)
Rstrobe strobe_src STROBE 50
Vpsteer psteer_src VSS pwl(0 0 7.4u 0 7.4001u {vdd} 13.8u {vdd} 13.8001u 0)
Rpsteer psteer_src PSTEER 50
Vnsteer nsteer_src VSS pwl(0 0 7.4u 0 7.4001u {vdd} 20.4u {vdd} 20.4001u 0)
Rnsteer nsteer_src NSTEER 50
.ends phases
