.subckt nelda_core VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VX
xstart VDD VSS EN VBP VBPC VBN VX NA VCP BYP BYPB nelda_startup
xptat VDD VSS EN VBP VBPC VBN IBP nelda_ptat
xctat VDD VSS EN VBP VBPC VG VX VCP NA nelda_ctat
xsum VDD VSS VBP VBPC VCP BYP BYPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE nelda_sum
.ends nelda_core
