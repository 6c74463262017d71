* five-PMOS global-shutter pixel
.subckt pixel VDDPIX VSS VRST RST SH AB SEL COL PD

* photodiode, 8 um x 8 um p+ in the pixel n-well
* The kit's photodiode and MIM carry m=1 so that a multiplier on the pixel's
* instance reaches them. Without it ngspice multiplies the MOS and the plain
* capacitors of a multiplied pixel but leaves one photodiode and one MIM.
xpd PD VDDPIX dpantenna w=8u l=8u m=1                                               $ 16 % fill, beside the storage MIM
* The photocurrent comes from the bench's light source on PD.

* reset, shutter and anti-blooming drain
* Everything on g is thick oxide, because thin-oxide gates and switches on g
* drift it by tens of mV per ms at fast_hot. g sits at 0.28-0.6 V over the
* corners and the thick-oxide threshold is near 0.8 V, so the row driver
* swings RST, SH and AB from -1.0 V (on) to VDDPIX (off).
* xrst and xsh share the drain diffusion on g, so each carries half of it.
xrst g RST VRST VDDPIX sg13_hv_pmos w=0.3u l=0.5u as=0.12p ad=0.06p ps=1.4u pd=0.4u   $ small, low injection
xsh g SH PD VDDPIX sg13_hv_pmos w=0.3u l=0.5u as=0.12p ad=0.06p ps=1.4u pd=0.4u      $ small, low injection
xab VRST AB PD VDDPIX sg13_hv_pmos w=0.3u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ clamps pd while on

* storage capacitor
* The MIM plate also shields the storage node from light. It slows the
* junction leakage droop and lowers the kTC noise frozen at shutter close.
xcs g VDDPIX cap_cmim w=10u l=17u m=1                                               $ 255 fF, retention; beside the 8 um photodiode

* transconductor and row select
xt x g VDDPIX VDDPIX sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u       $ 100-200 nA over 60 mV
xsel COL SEL x VDDPIX sg13_hv_pmos w=1.6u l=2u as=0.64p ad=0.64p ps=4u pd=4u     $ drop against 127-row leakage

* estimated wire loads
cw_g g VSS 1f
cw_pd PD VSS 2f
cw_x x VSS 1f
.ends pixel
