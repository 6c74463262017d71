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

* photocurrent onto a pixel's photodiode
.subckt photocurrent VDDPIX PD current=0
Iphoto VDDPIX PD {current}
.ends photocurrent

* Deselected rows of one column. Their select gates sit at VDDPIX (equal to
* VDD) and they share the global reset, so each holds the dark reset level,
* which gives the largest select leakage.
* The dark rows as one pixel whose devices carry the row count. They draw no
* mismatch here and see identical terminals, so this equals separate
* instances (the column-line leakage was checked against rows127 at typical
* and fast_hot) at a fraction of the run time. The count reaches the kit's
* photodiode and MIM only because the pixel gives them m=1; before that each
* multiplied row had one photodiode and one storage MIM.
.subckt dark_rows VDDPIX VSS VRST RST SH AB COL rows=127
xrows VDDPIX VSS VRST RST SH AB VDDPIX COL pd pixel m={rows}
.ends dark_rows

* The same rows as separate instances, for the pixel bench's leakage figure.
.subckt rows127 VDDPIX VSS VRST RST SH AB COL
xrow1 VDDPIX VSS VRST RST SH AB VDDPIX COL pd1 pixel
xrow2 VDDPIX VSS VRST RST SH AB VDDPIX COL pd2 pixel
xrow3 VDDPIX VSS VRST RST SH AB VDDPIX COL pd3 pixel
xrow4 VDDPIX VSS VRST RST SH AB VDDPIX COL pd4 pixel
xrow5 VDDPIX VSS VRST RST SH AB VDDPIX COL pd5 pixel
xrow6 VDDPIX VSS VRST RST SH AB VDDPIX COL pd6 pixel
xrow7 VDDPIX VSS VRST RST SH AB VDDPIX COL pd7 pixel
xrow8 VDDPIX VSS VRST RST SH AB VDDPIX COL pd8 pixel
xrow9 VDDPIX VSS VRST RST SH AB VDDPIX COL pd9 pixel
xrow10 VDDPIX VSS VRST RST SH AB VDDPIX COL pd10 pixel
xrow11 VDDPIX VSS VRST RST SH AB VDDPIX COL pd11 pixel
xrow12 VDDPIX VSS VRST RST SH AB VDDPIX COL pd12 pixel
xrow13 VDDPIX VSS VRST RST SH AB VDDPIX COL pd13 pixel
xrow14 VDDPIX VSS VRST RST SH AB VDDPIX COL pd14 pixel
xrow15 VDDPIX VSS VRST RST SH AB VDDPIX COL pd15 pixel
xrow16 VDDPIX VSS VRST RST SH AB VDDPIX COL pd16 pixel
xrow17 VDDPIX VSS VRST RST SH AB VDDPIX COL pd17 pixel
xrow18 VDDPIX VSS VRST RST SH AB VDDPIX COL pd18 pixel
xrow19 VDDPIX VSS VRST RST SH AB VDDPIX COL pd19 pixel
xrow20 VDDPIX VSS VRST RST SH AB VDDPIX COL pd20 pixel
xrow21 VDDPIX VSS VRST RST SH AB VDDPIX COL pd21 pixel
xrow22 VDDPIX VSS VRST RST SH AB VDDPIX COL pd22 pixel
xrow23 VDDPIX VSS VRST RST SH AB VDDPIX COL pd23 pixel
xrow24 VDDPIX VSS VRST RST SH AB VDDPIX COL pd24 pixel
xrow25 VDDPIX VSS VRST RST SH AB VDDPIX COL pd25 pixel
xrow26 VDDPIX VSS VRST RST SH AB VDDPIX COL pd26 pixel
xrow27 VDDPIX VSS VRST RST SH AB VDDPIX COL pd27 pixel
xrow28 VDDPIX VSS VRST RST SH AB VDDPIX COL pd28 pixel
xrow29 VDDPIX VSS VRST RST SH AB VDDPIX COL pd29 pixel
xrow30 VDDPIX VSS VRST RST SH AB VDDPIX COL pd30 pixel
xrow31 VDDPIX VSS VRST RST SH AB VDDPIX COL pd31 pixel
xrow32 VDDPIX VSS VRST RST SH AB VDDPIX COL pd32 pixel
xrow33 VDDPIX VSS VRST RST SH AB VDDPIX COL pd33 pixel
xrow34 VDDPIX VSS VRST RST SH AB VDDPIX COL pd34 pixel
xrow35 VDDPIX VSS VRST RST SH AB VDDPIX COL pd35 pixel
xrow36 VDDPIX VSS VRST RST SH AB VDDPIX COL pd36 pixel
xrow37 VDDPIX VSS VRST RST SH AB VDDPIX COL pd37 pixel
xrow38 VDDPIX VSS VRST RST SH AB VDDPIX COL pd38 pixel
xrow39 VDDPIX VSS VRST RST SH AB VDDPIX COL pd39 pixel
xrow40 VDDPIX VSS VRST RST SH AB VDDPIX COL pd40 pixel
xrow41 VDDPIX VSS VRST RST SH AB VDDPIX COL pd41 pixel
xrow42 VDDPIX VSS VRST RST SH AB VDDPIX COL pd42 pixel
xrow43 VDDPIX VSS VRST RST SH AB VDDPIX COL pd43 pixel
xrow44 VDDPIX VSS VRST RST SH AB VDDPIX COL pd44 pixel
xrow45 VDDPIX VSS VRST RST SH AB VDDPIX COL pd45 pixel
xrow46 VDDPIX VSS VRST RST SH AB VDDPIX COL pd46 pixel
xrow47 VDDPIX VSS VRST RST SH AB VDDPIX COL pd47 pixel
xrow48 VDDPIX VSS VRST RST SH AB VDDPIX COL pd48 pixel
xrow49 VDDPIX VSS VRST RST SH AB VDDPIX COL pd49 pixel
xrow50 VDDPIX VSS VRST RST SH AB VDDPIX COL pd50 pixel
xrow51 VDDPIX VSS VRST RST SH AB VDDPIX COL pd51 pixel
xrow52 VDDPIX VSS VRST RST SH AB VDDPIX COL pd52 pixel
xrow53 VDDPIX VSS VRST RST SH AB VDDPIX COL pd53 pixel
xrow54 VDDPIX VSS VRST RST SH AB VDDPIX COL pd54 pixel
xrow55 VDDPIX VSS VRST RST SH AB VDDPIX COL pd55 pixel
xrow56 VDDPIX VSS VRST RST SH AB VDDPIX COL pd56 pixel
xrow57 VDDPIX VSS VRST RST SH AB VDDPIX COL pd57 pixel
xrow58 VDDPIX VSS VRST RST SH AB VDDPIX COL pd58 pixel
xrow59 VDDPIX VSS VRST RST SH AB VDDPIX COL pd59 pixel
xrow60 VDDPIX VSS VRST RST SH AB VDDPIX COL pd60 pixel
xrow61 VDDPIX VSS VRST RST SH AB VDDPIX COL pd61 pixel
xrow62 VDDPIX VSS VRST RST SH AB VDDPIX COL pd62 pixel
xrow63 VDDPIX VSS VRST RST SH AB VDDPIX COL pd63 pixel
xrow64 VDDPIX VSS VRST RST SH AB VDDPIX COL pd64 pixel
xrow65 VDDPIX VSS VRST RST SH AB VDDPIX COL pd65 pixel
xrow66 VDDPIX VSS VRST RST SH AB VDDPIX COL pd66 pixel
xrow67 VDDPIX VSS VRST RST SH AB VDDPIX COL pd67 pixel
xrow68 VDDPIX VSS VRST RST SH AB VDDPIX COL pd68 pixel
xrow69 VDDPIX VSS VRST RST SH AB VDDPIX COL pd69 pixel
xrow70 VDDPIX VSS VRST RST SH AB VDDPIX COL pd70 pixel
xrow71 VDDPIX VSS VRST RST SH AB VDDPIX COL pd71 pixel
xrow72 VDDPIX VSS VRST RST SH AB VDDPIX COL pd72 pixel
xrow73 VDDPIX VSS VRST RST SH AB VDDPIX COL pd73 pixel
xrow74 VDDPIX VSS VRST RST SH AB VDDPIX COL pd74 pixel
xrow75 VDDPIX VSS VRST RST SH AB VDDPIX COL pd75 pixel
xrow76 VDDPIX VSS VRST RST SH AB VDDPIX COL pd76 pixel
xrow77 VDDPIX VSS VRST RST SH AB VDDPIX COL pd77 pixel
xrow78 VDDPIX VSS VRST RST SH AB VDDPIX COL pd78 pixel
xrow79 VDDPIX VSS VRST RST SH AB VDDPIX COL pd79 pixel
xrow80 VDDPIX VSS VRST RST SH AB VDDPIX COL pd80 pixel
xrow81 VDDPIX VSS VRST RST SH AB VDDPIX COL pd81 pixel
xrow82 VDDPIX VSS VRST RST SH AB VDDPIX COL pd82 pixel
xrow83 VDDPIX VSS VRST RST SH AB VDDPIX COL pd83 pixel
xrow84 VDDPIX VSS VRST RST SH AB VDDPIX COL pd84 pixel
xrow85 VDDPIX VSS VRST RST SH AB VDDPIX COL pd85 pixel
xrow86 VDDPIX VSS VRST RST SH AB VDDPIX COL pd86 pixel
xrow87 VDDPIX VSS VRST RST SH AB VDDPIX COL pd87 pixel
xrow88 VDDPIX VSS VRST RST SH AB VDDPIX COL pd88 pixel
xrow89 VDDPIX VSS VRST RST SH AB VDDPIX COL pd89 pixel
xrow90 VDDPIX VSS VRST RST SH AB VDDPIX COL pd90 pixel
xrow91 VDDPIX VSS VRST RST SH AB VDDPIX COL pd91 pixel
xrow92 VDDPIX VSS VRST RST SH AB VDDPIX COL pd92 pixel
xrow93 VDDPIX VSS VRST RST SH AB VDDPIX COL pd93 pixel
xrow94 VDDPIX VSS VRST RST SH AB VDDPIX COL pd94 pixel
xrow95 VDDPIX VSS VRST RST SH AB VDDPIX COL pd95 pixel
xrow96 VDDPIX VSS VRST RST SH AB VDDPIX COL pd96 pixel
xrow97 VDDPIX VSS VRST RST SH AB VDDPIX COL pd97 pixel
xrow98 VDDPIX VSS VRST RST SH AB VDDPIX COL pd98 pixel
xrow99 VDDPIX VSS VRST RST SH AB VDDPIX COL pd99 pixel
xrow100 VDDPIX VSS VRST RST SH AB VDDPIX COL pd100 pixel
xrow101 VDDPIX VSS VRST RST SH AB VDDPIX COL pd101 pixel
xrow102 VDDPIX VSS VRST RST SH AB VDDPIX COL pd102 pixel
xrow103 VDDPIX VSS VRST RST SH AB VDDPIX COL pd103 pixel
xrow104 VDDPIX VSS VRST RST SH AB VDDPIX COL pd104 pixel
xrow105 VDDPIX VSS VRST RST SH AB VDDPIX COL pd105 pixel
xrow106 VDDPIX VSS VRST RST SH AB VDDPIX COL pd106 pixel
xrow107 VDDPIX VSS VRST RST SH AB VDDPIX COL pd107 pixel
xrow108 VDDPIX VSS VRST RST SH AB VDDPIX COL pd108 pixel
xrow109 VDDPIX VSS VRST RST SH AB VDDPIX COL pd109 pixel
xrow110 VDDPIX VSS VRST RST SH AB VDDPIX COL pd110 pixel
xrow111 VDDPIX VSS VRST RST SH AB VDDPIX COL pd111 pixel
xrow112 VDDPIX VSS VRST RST SH AB VDDPIX COL pd112 pixel
xrow113 VDDPIX VSS VRST RST SH AB VDDPIX COL pd113 pixel
xrow114 VDDPIX VSS VRST RST SH AB VDDPIX COL pd114 pixel
xrow115 VDDPIX VSS VRST RST SH AB VDDPIX COL pd115 pixel
xrow116 VDDPIX VSS VRST RST SH AB VDDPIX COL pd116 pixel
xrow117 VDDPIX VSS VRST RST SH AB VDDPIX COL pd117 pixel
xrow118 VDDPIX VSS VRST RST SH AB VDDPIX COL pd118 pixel
xrow119 VDDPIX VSS VRST RST SH AB VDDPIX COL pd119 pixel
xrow120 VDDPIX VSS VRST RST SH AB VDDPIX COL pd120 pixel
xrow121 VDDPIX VSS VRST RST SH AB VDDPIX COL pd121 pixel
xrow122 VDDPIX VSS VRST RST SH AB VDDPIX COL pd122 pixel
xrow123 VDDPIX VSS VRST RST SH AB VDDPIX COL pd123 pixel
xrow124 VDDPIX VSS VRST RST SH AB VDDPIX COL pd124 pixel
xrow125 VDDPIX VSS VRST RST SH AB VDDPIX COL pd125 pixel
xrow126 VDDPIX VSS VRST RST SH AB VDDPIX COL pd126 pixel
xrow127 VDDPIX VSS VRST RST SH AB VDDPIX COL pd127 pixel
.ends rows127
