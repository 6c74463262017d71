* Column slice: cascode, SI cell, toggle and comparator, control buffered by kit cells
.subckt column VDD VSS COL IREF TESTI TEST SAMPLE AZ STROBE PSTEER NSTEER CMP INT

* control buffers, one kit cell per input
Xbuf_sample sample_b SAMPLE VDD VSS sg13g2_buf_1
Xbuf_az     az_b     AZ     VDD VSS sg13g2_buf_1
Xbuf_strobe strobe_b STROBE VDD VSS sg13g2_buf_1
Xbuf_psteer psteer_b PSTEER VDD VSS sg13g2_buf_1
Xbuf_nsteer nsteer_b NSTEER VDD VSS sg13g2_buf_1
Xbuf_test   test_b   TEST   VDD VSS sg13g2_buf_1

* analog blocks
Xcascode    VDD VSS COL p INT vtl psteer_b TESTI test_b    col_cascode
Xsi         VDD VSS IREF n sample_b busy n                 si_cell
Xtoggle     VDD VSS n INT vtl nsteer_b busy CMP vtl        toggle
Xcomparator VDD VSS INT vtl az_b strobe_b CMP y1 y1 y2 y2  comparator

* first synchroniser stage as the comparator's load
Xsync sync_q sync_qn VSS CMP VDD VDD VSS sg13g2_dfrbp_1

* estimated wire loads: control lines along the core, INT, VTL and CMP across it
* The values were set for the 300 um core first planned; the drawn core is
* 498.5 um tall, and they have not been scaled to it. N has none: the toggle
* abuts the SI cell's top edge and their N risers meet there, so N's whole
* route is in the two cells' extractions.
Cw_sample sample_b VSS 15f
Cw_az     az_b     VSS 15f
Cw_strobe strobe_b VSS 15f
Cw_psteer psteer_b VSS 15f
Cw_nsteer nsteer_b VSS 15f
Cw_test   test_b   VSS 10f
Cw_int    INT      VSS 10f
Cw_vtl    vtl      VSS 10f
Cw_cmp    CMP      VSS 10f
.ends column
