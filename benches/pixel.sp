pixel output, select drop and deselected-row leakage
.include benches/lib/pixel_drive.sp

.param von=-1.0
* light for about 100 nA after the exposure at typical
.param light=1.6n

* supplies
vdd vdd 0 {vdd}
vpix vddpix 0 {vddpix}
xvrst vddpix 0 vrst vrst_gen
* extra sink that raises the reset level for the select-drop sweep; the
* generator's fifty replicas share it, so 50 x 5 nA lifts a pixel by 5 nA
iraise vrst 0 dc 0

* global pixel lines from the row driver: reset to 2 us, expose to 12 us
vrst rst_src 0 pwl(0 {von} 2u {von} 2.001u {vddpix})
rrst rst_src rst 2k
crst rst 0 0.2p
vsh sh_src 0 pwl(0 {von} 12u {von} 12.001u {vddpix})
rsh sh_src sh 2k
csh sh 0 0.2p
vab ab_src 0 pwl(0 {vddpix} 12.2u {vddpix} 12.201u {von})
rab ab_src ab 2k
cab ab 0 0.2p

* row select from a kit buffer
vseli seli 0 pwl(0 0 2u 0 2.0005u {vdd} 12.5u {vdd} 12.5005u 0)
xselbuf sel seli vdd 0 sg13g2_buf_1

* selected pixel and the other rows, each through an ammeter (vsel, vrows)
xpix vddpix 0 vrst rst sh ab sel colsel pd pixel
xlight vddpix pd photocurrent current={light}
vsel colsel col 0
xrows vddpix 0 vrst rst sh ab colrows rows127
vrows colrows col 0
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

.save v(xpix.x) v(col) i(vsel) i(vrows) i(vam)
.tran 20n 20.5u 0 200n

.control
* reset level: row selected, reset on, no exposure yet
run
meas tran i_sel find i(vsel) at=1.9u
meas tran leak find i(vrows) at=1.9u
meas tran drop_reset find v(xpix.x) at=1.9u
meas tran col_reset find v(col) at=1.9u
meas tran i_bright find i(vsel) at=20.4u
let i_reset_na = i_sel * 1e9
* a leak out of the line is as much an error as one into it
let desel_leak_na = abs(leak) * 1e9
let i_bright_na = i_bright * 1e9
print i_reset_na desel_leak_na i_bright_na

* select drop at 200 nA, interpolated between two raised reset levels
alter @iraise[dc] = 250n
op
let drop_low = v(xpix.x) - v(col)
let i_low = i(vsel)
alter @iraise[dc] = 1.25u
op
let drop_high = v(xpix.x) - v(col)
let i_high = i(vsel)
let sel_drop_mv = 1e3 * (op1.drop_low + (drop_high - op1.drop_low) * (200n - op1.i_low) / (i_high - op1.i_low))
print sel_drop_mv
.endc
.end
