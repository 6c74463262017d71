* Input-referred column noise in the fixed time, estimated from .noise
.include benches/lib/pixel_drive.sp
.include spice/column.sp

* The column sits at its fixed-time point: P on INT, STROBE high, AZ open.
* INT is held 50 mV above V_M by a noiseless 1 kOhm sense resistor, far below
* C_INT's impedance in the band that the window passes, so the sense voltage
* is the short-circuit noise current into INT times 1 kOhm, read on INT.
* The SI cell samples here with N off INT and VTL, which is also the state in
* which its noise freezes, so a second .noise reads that noise at its gate.
* Left out: the held cell's channel noise while N is on INT, and the comparator's.
Vdd vdd 0 {vdd}
Vddpix vddpix 0 {vddpix}
Vhigh high 0 {vdd}
Rsample high sample 50
Rpsteer high psteer 50
Rstrobe high strobe 50
Raz 0 az 50
Rnsteer 0 nsteer 50

Iref vdd iref dc 100n ac 1
Cref iref 0 0.2p

* corner temperature for the kT/C term
Btemp temp_probe 0 v=temper

* input: 150 nA on the test input, 127 deselected rows on the line
Itest vddpix testi dc 150n ac 1
Ctest testi 0 0.1p
Rtest_en high test_en 1k
Vrst_on rst_on 0 -1.0
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 {vddpix}
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col dark_rows
Cw_col col 0 0.3p

Xcol vdd 0 col iref testi test_en sample az strobe psteer nsteer cmp int column

* sense of the current into INT
Rsense int sense 1k noisy=0
Vsense sense 0 0.52

.control
* KLU returns no noise output, so the sparse solver is used
option sparse
op
let temp_k = v(temp_probe) + 273.15

* fixed-time current noise into INT
noise v(int) itest dec 40 1 1g
setplot noise1
let f = frequency
let n = length(f)
* dual-slope window of the 6.4 us fixed time
let window = (sin(pi * f * 6.4e-6) / (pi * f * 6.4e-6))^2
* noise current into INT; the line passes the test current with unit gain
* in the window's band, so this is also the input-referred density
let density = (onoise_spectrum / 1000)^2 * window
let df = f[1,n-1] - f[0,n-2]
let strip = 0.5 * (density[1,n-1] + density[0,n-2]) * df
let variance = mean(strip) * (n - 1)
let fixed_na_rms = 1e9 * sqrt(variance)
let fixed_lsb_rms = fixed_na_rms / 0.390625

* SI noise frozen at the end of the sample
* Above a few GHz the gate's spectrum is a flat floor from the MIM's series
* resistance, which moves charge between C_G and the gate's parasitics but not
* the held total, so the integral stops at 10 GHz.
noise v(xcol.xsi.g) iref dec 40 1 10g
setplot noise3
* gate volts per IREF amp at 1 Hz, which is 1/gm of M1
let gate_per_amp = onoise_spectrum[0] / inoise_spectrum[0]
let si_gate_uv = 1e6 * noise4.onoise_total
let si_gm_us = 1e6 / gate_per_amp
let si_copy_pct = 100 * (noise4.onoise_total / gate_per_amp) / 100e-9
* a copy error e moves the code by -256 (I_pix/I_REF) e, which is -384 e at 150 nA
let si_lsb_rms = 384 * si_copy_pct / 100

* auto-zero kT/C frozen on INT, against 2.5 fC per LSB on 6.4 pF
let az_lsb_rms = sqrt(1.380649e-23 * op1.temp_k * 6.4e-12) / 2.5e-15

let fixed_na_rms = noise1.fixed_na_rms
let fixed_lsb_rms = noise1.fixed_lsb_rms
let input_lsb_rms = sqrt(fixed_lsb_rms^2 + si_lsb_rms^2 + az_lsb_rms^2)
print fixed_na_rms fixed_lsb_rms si_gate_uv si_gm_us si_copy_pct si_lsb_rms az_lsb_rms input_lsb_rms
.endc
.end
