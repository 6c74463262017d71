* Deselected rows of one column for the whole-circuit bench, in blocks of nine
.subckt rows9 VDDPIX VSS VRST RST SH AB COL
Xr1 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr2 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr3 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr4 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr5 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr6 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr7 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr8 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
Xr9 VDDPIX VSS VRST RST SH AB VDDPIX COL pixel
.ends rows9

* 126 rows, so that with the two converted rows the column holds 128
.subckt rows126 VDDPIX VSS VRST RST SH AB COL
Xb1  VDDPIX VSS VRST RST SH AB COL rows9
Xb2  VDDPIX VSS VRST RST SH AB COL rows9
Xb3  VDDPIX VSS VRST RST SH AB COL rows9
Xb4  VDDPIX VSS VRST RST SH AB COL rows9
Xb5  VDDPIX VSS VRST RST SH AB COL rows9
Xb6  VDDPIX VSS VRST RST SH AB COL rows9
Xb7  VDDPIX VSS VRST RST SH AB COL rows9
Xb8  VDDPIX VSS VRST RST SH AB COL rows9
Xb9  VDDPIX VSS VRST RST SH AB COL rows9
Xb10 VDDPIX VSS VRST RST SH AB COL rows9
Xb11 VDDPIX VSS VRST RST SH AB COL rows9
Xb12 VDDPIX VSS VRST RST SH AB COL rows9
Xb13 VDDPIX VSS VRST RST SH AB COL rows9
Xb14 VDDPIX VSS VRST RST SH AB COL rows9
.ends rows126
