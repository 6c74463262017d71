* Input-referred column noise in the fixed time, estimated from .noise
.include benches/lib/pixel_drive.sp
.include spice/column.sp

* The column sits at its fixed-time point: P on INT, STROBE high, AZ open.
* INT is held 50 mV above V_M by a noiseless 1 kOhm sense resistor, far below
* C_INT's impedance in the band that the window passes, so the sense voltage
* is the short-circuit noise current into INT times 1 kOhm, read on INT.
* ngspice cannot bias a held SI gate in a small-signal analysis (the gate has
* no DC path), so the SI cell samples here with N off INT and VTL, and its
* held-state noise is left out of this estimate.
Vdd vdd 0 {vdd}
Vddpix vddpix 0 {vddpix}
Vhigh high 0 {vdd}
Rsample high sample 50
Rpsteer high psteer 50
Rstrobe high strobe 50
Raz 0 az 50
Rnsteer 0 nsteer 50

Iref vdd iref 100n
Cref iref 0 0.2p

* input: 150 nA on the test input, 127 deselected rows on the line
Itest vddpix testi dc 150n ac 1
Ctest testi 0 0.1p
Rtest_en high test_en 1k
Vrst_on rst_on 0 -1.0
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 {vddpix}
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col rows127
Cw_col col 0 0.3p

Xcol vdd 0 col iref testi test_en sample az strobe psteer nsteer cmp int column

* sense of the current into INT
Rsense int sense 1k noisy=0
Vsense sense 0 0.52

.control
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
let input_na_rms = 1e9 * sqrt(variance)
let input_lsb_rms = input_na_rms / 0.390625
print input_na_rms input_lsb_rms
.endc
.end
