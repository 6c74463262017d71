column cascode output resistance and test switch leakage
.include benches/lib/pixel_drive.sp

.param von=-1.0

* supplies
vdd vdd 0 {vdd}
vpix vddpix 0 {vddpix}
xvrst vddpix 0 vrst vrst_gen iset=200n

* one pixel held at its reset level and selected, so it sources about 200 nA
vrst rst_src 0 {von}
rrst rst_src rst 2k
vsh sh_src 0 {von}
rsh sh_src sh 2k
vab ab_src 0 {vddpix}
rab ab_src ab 2k
vseli seli 0 0
xselbuf sel seli vdd 0 sg13g2_buf_1
xpix vddpix 0 vrst rst sh ab sel col pd pixel
xrows vddpix 0 vrst rst sh ab col dark_rows
ccol col 0 0.4p

* test switch off, its line at VDD through an ammeter (vtesti)
vtest testin 0 0
xtestbuf test testin vdd 0 sg13g2_buf_1
vtesti vdd testi 0
* P on VTL, which is left open, so that P's current flows only through vam
xpstbuf pst testin vdd 0 sg13g2_buf_1
xcas vdd 0 col p int vtl pst testi test col_cascode

* P forced over the integrating swing, through an ammeter (vam)
vp pforce 0 dc 0.53 ac 1
vam p pforce 0

.control
op
let test_leak_pa = i(vtesti) * 1e12
let i_pix_na = i(vam) * 1e9
print test_leak_pa i_pix_na

* Output conductance at three points of the swing, from small-signal runs,
* because the current change is near the simulator's absolute tolerance.
alter vp dc = 0.47
ac lin 1 1 1
let g = abs(real(i(vam)))
let p_dc = @vp[dc]
alter vp dc = 0.53
ac lin 1 1 1
let g = abs(real(i(vam)))
let p_dc = @vp[dc]
alter vp dc = 0.59
ac lin 1 1 1
let g = abs(real(i(vam)))
let p_dc = @vp[dc]
let rout_gohm = 1 / ac2.g / 1e9
let delta_i_pct = 100 * (ac3.p_dc - ac1.p_dc) * (ac1.g + 2 * ac2.g + ac3.g) / 4 / op1.i_pix_na / 1e-9
print rout_gohm delta_i_pct
.endc
.end
