.subckt nelda_core VDD VSS EN VCORE IBP VG VX
xstart VDD VSS EN VBP VBPC VBN VX NA BYP nelda_startup
xptat VDD VSS EN VBP VBPC VBN IBP nelda_ptat
xctat VDD VSS EN VBP VBPC VG VX VCP NA nelda_ctat
xsum VDD VSS VBP VBPC VCP BYP VCORE nelda_sum
.ends nelda_core
