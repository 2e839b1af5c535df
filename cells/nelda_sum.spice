.subckt nelda_sum VDD VSS VBP VBPC VCP VCORE

* m10, one ptat unit
xm10 D10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm10c VCORE VBPC D10 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* m11, two ctat units
xm11a D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11b D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11c VCORE VBPC D11 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 as=5.8 ad=5.8 ps=41.16 pd=41.16

* r3, nine units of the r2 unit so that a trim can tap it
xr3_1 VCORE R3_1 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_6 R3_5 R3_6 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_7 R3_6 R3_7 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_8 R3_7 R3_8 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_9 R3_8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends nelda_sum
