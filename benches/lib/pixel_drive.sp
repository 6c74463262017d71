* pixel drive helpers for the benches

* Reset level from a replica of the transconductor at the reset current.
* The wide level shifter closes the diode loop and leaves the replica about
* 0.15 V of drain-source voltage, as in a selected pixel.
* Fifty replicas at 190 nA each drive the line: with RST on, the storage
* nodes of every row hang on VRST and are pushed up by the rail ramp through
* their MIMs, which a single 190 nA replica takes tens of microseconds to
* pull back. The bias current follows the rail, as a mirror from it would.
.subckt vrst_gen VDDPIX VSS VRST iset=190n
xrep drain VRST VDDPIX VDDPIX sg13_hv_pmos w=2u l=4u as=0.8p ad=0.8p ps=4.8u pd=4.8u m=50
xshift VRST VRST drain VDDPIX sg13_hv_pmos w=10u l=1u as=4p ad=4p ps=21u pd=21u m=50
bset VRST VSS i={50 * iset} * min(max(v(VDDPIX), 0), 1)
xbypass VRST VSS cap_cmim w=80u l=80u
.ends vrst_gen

* Deselected rows of one column. Their select gates sit at VDDPIX (equal to
* VDD) and they share the global reset, so each holds the dark reset level,
* which gives the largest select leakage.
.subckt rows127 VDDPIX VSS VRST RST SH AB COL
xrow1 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow2 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow3 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow4 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow5 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow6 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow7 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow8 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow9 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow10 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow11 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow12 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow13 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow14 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow15 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow16 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow17 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow18 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow19 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow20 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow21 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow22 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow23 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow24 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow25 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow26 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow27 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow28 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow29 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow30 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow31 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow32 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow33 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow34 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow35 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow36 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow37 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow38 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow39 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow40 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow41 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow42 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow43 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow44 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow45 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow46 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow47 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow48 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow49 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow50 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow51 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow52 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow53 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow54 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow55 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow56 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow57 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow58 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow59 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow60 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow61 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow62 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow63 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow64 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow65 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow66 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow67 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow68 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow69 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow70 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow71 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow72 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow73 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow74 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow75 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow76 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow77 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow78 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow79 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow80 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow81 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow82 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow83 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow84 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow85 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow86 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow87 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow88 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow89 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow90 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow91 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow92 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow93 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow94 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow95 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow96 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow97 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow98 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow99 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow100 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow101 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow102 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow103 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow104 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow105 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow106 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow107 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow108 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow109 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow110 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow111 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow112 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow113 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow114 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow115 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow116 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow117 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow118 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow119 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow120 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow121 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow122 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow123 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow124 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow125 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow126 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
xrow127 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
.ends rows127
