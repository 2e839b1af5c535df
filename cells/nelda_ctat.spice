.subckt nelda_ctat VDD VSS EN VBP VBPC VG VX VCP NA

* enable
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoffp VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoffa NA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* m5, half a ptat unit, 1.2 uA into m6
xm5 D5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm5c NA VBPC D5 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* m6 sets the ctat voltage, weak inversion (gm/ID 23), 20 um2 for about 0.8 mV of vt mismatch
xm6 NA VG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* m7 inverting second stage into the pmos diode
xm7 VCP NA S7 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16

* r7 cuts the loop transconductance, so the loop crosses over near 250 kHz
xr7_1 S7 R7_1 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_2 R7_1 R7_2 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_3 R7_2 R7_3 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_4 R7_3 R7_4 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_5 R7_4 R7_5 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_6 R7_5 R7_6 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_7 R7_6 R7_7 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_8 R7_7 R7_8 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_9 R7_8 R7_9 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_10 R7_9 R7_10 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_11 R7_10 R7_11 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_12 R7_11 R7_12 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xr7_13 R7_12 VSS VSS sky130_fd_pr__res_high_po_0p35 l=6.75

* m8 diode and m9 output, same density as the ptat mirror, so they share its cascode bias
* m8 is half a unit: m7 then carries half the ctat current, and the drop across r7 halves, which keeps
* m7 saturated at ss_cold (vds 69 mV with a whole unit) and its drain off the supply ripple
xm8 D8 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm8c VCP VBPC D8 VDD sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm9 D9 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm9c VX VBPC D9 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* r2, 29 units of 7.69 kohm in 1.41 um poly, sets the ctat share for zero slope at 27 C
* one unit length with r3, so that the two interdigitate
xr2_1 VX R2_1 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_2 R2_1 R2_2 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_3 R2_2 R2_3 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_4 R2_3 R2_4 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_5 R2_4 R2_5 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_6 R2_5 R2_6 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_7 R2_6 R2_7 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_8 R2_7 R2_8 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_9 R2_8 R2_9 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_10 R2_9 R2_10 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_11 R2_10 R2_11 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_12 R2_11 R2_12 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_13 R2_12 R2_13 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_14 R2_13 R2_14 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_15 R2_14 R2_15 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_16 R2_15 R2_16 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_17 R2_16 R2_17 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_18 R2_17 R2_18 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_19 R2_18 R2_19 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_20 R2_19 R2_20 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_21 R2_20 R2_21 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_22 R2_21 R2_22 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_23 R2_22 R2_23 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_24 R2_23 R2_24 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_25 R2_24 R2_25 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_26 R2_25 R2_26 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_27 R2_26 R2_27 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_28 R2_27 R2_28 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr2_29 R2_28 VSS VSS sky130_fd_pr__res_high_po_1p41 l=32.15

* dominant pole of the loop, 55 pF: the 5 pF mim over 50 pF of gate, which is inverted because na sits near 0.9 V
* twice the loop gain of the half m8 needs it for the same crossover
xcc NA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccn1 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn2 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn3 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn4 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn5 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn6 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn7 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn8 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn9 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn10 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn11 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn12 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn13 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn14 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xccn15 VSS NA VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

.ends nelda_ctat
