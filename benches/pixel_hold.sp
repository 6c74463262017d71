pixel storage droop over a 128-row frame
.include benches/lib/pixel_drive.sp

.param von=-1.0
* light for about 150 nA after the exposure at typical
.param light=900p

* supplies
vdd vdd 0 {vdd}
vpix vddpix 0 {vddpix}
xvrst vddpix 0 vrst vrst_gen

* global pixel lines: reset, shutter and anti-blooming from the row driver
vrst rst_src 0 pwl(0 {von} 2u {von} 2.001u {vddpix})
rrst rst_src rst 2k
crst rst 0 0.2p
vsh sh_src 0 pwl(0 {von} 12u {von} 12.001u {vddpix})
rsh sh_src sh 2k
csh sh 0 0.2p
vab ab_src 0 pwl(0 {vddpix} 12.2u {vddpix} 12.201u {von})
rab ab_src ab 2k
cab ab 0 0.2p

* row select from a kit buffer, low in two windows
vseli seli 0 pwl(0 {vdd} 12.5u {vdd} 12.5005u 0 20.5u 0 20.5005u {vdd} 2512.5u {vdd} 2512.5005u 0 2520.5u 0 2520.5005u {vdd})
xselbuf sel seli vdd 0 sg13g2_buf_1

xpix vddpix 0 vrst rst sh ab sel col pd pixel
xlight vddpix pd photocurrent current={light}
ccol col 0 0.4p

* column cascode into P, held near 0.6 V by a 20 kOhm source
vtest testin 0 0
xtestbuf test testin vdd 0 sg13g2_buf_1
* P on VTL, which is left open, so that P's current flows only through vam
xpstbuf pst testin vdd 0 sg13g2_buf_1
xcas vdd 0 col p int vtl pst vdd test col_cascode
* vam is an ammeter
vam p pm 0
rp pm pref 20k
vpref pref 0 0.6

.save v(xpix.g) i(vam)
.tran 50n 2521u 0 5u

.control
run
meas tran g_start find v(xpix.g) at=20.4u
meas tran g_end find v(xpix.g) at=2520.4u
meas tran i_start find i(vam) at=20.4u
meas tran i_end find i(vam) at=2520.4u
let droop_mv_per_ms = abs(g_end - g_start) * 1e3 / 2.5
let current_change_na = abs(i_end - i_start) * 1e9
let i_start_na = i_start * 1e9
let g_start_v = g_start
print droop_mv_per_ms current_change_na i_start_na g_start_v
.endc
.end
