.subckt nelda_ptat VDD VSS EN VBP VBPC VBN IBP

* enable
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoffp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoffc VBPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoffn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* m1 diode, one unit in weak inversion (gm/ID 23 at 2.3 uA in the nfet table)
xm1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16

* m2, eight units repeated so that each draws its own mismatch
xm2a D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2b D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2c D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2d D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2e D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2f D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2g D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16
xm2h D2 VBN SR1 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16

* m2 cascode holds the vds of m2 against the supply, because its dibl alone moved iptat by 9 %/V
xm2cas VBP VNC D2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 as=2.9 ad=2.9 ps=21.16 pd=21.16

* cascode gate, a ptat copy into a long diode, plus a weak pull-up (four long devices in series, about 0.1 uA) so that m2cas conducts before the core runs.
* the first device takes ENB, so the pull-up draws nothing while disabled
xmnp VNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmnl1 NL1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnl2 NL2 VSS NL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnl3 NL3 VSS NL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnl4 VNC VSS NL3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnc VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* r1, twelve generic poly units of 2.4 kohm, 2 um wide and 1170 um long in all for 0.25 % mismatch
xr1_1 SR1 R1_1 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_2 R1_1 R1_2 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_3 R1_2 R1_3 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_4 R1_3 R1_4 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_5 R1_4 R1_5 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_6 R1_5 R1_6 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_7 R1_6 R1_7 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_8 R1_7 R1_8 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_9 R1_8 R1_9 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_10 R1_9 R1_10 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_11 R1_10 R1_11 sky130_fd_pr__res_generic_po w=2 l=97.5
xr1_12 R1_11 VSS sky130_fd_pr__res_generic_po w=2 l=97.5

* pmos mirror unit, 160 um2 at gm/ID 10.5 (pfet table, L = 8) because the mirror errors dominate the output mismatch
* the cascodes' body effect leaves their vsg only about 0.1 V under the unit's, so the unit's vsd comes mostly from rb below
xm3 D3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm3c VBP VBPC D3 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm4 D4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm4c VBN VBPC D4 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascode bias: a half-unit diode at the mirror's density less 225 mV across rb
* the ctat units share it while carrying less current per unit at -40 C (1.65 against 2.36 uA), and 24 units keep
* them 80 mV over vdsat at ss_cold, where 16 units left 40 mV
xmcb VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16
xmcd CBD CBD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrb_1 CBD RB_1 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_2 RB_1 RB_2 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_3 RB_2 RB_3 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_4 RB_3 RB_4 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_5 RB_4 RB_5 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_6 RB_5 RB_6 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_7 RB_6 RB_7 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_8 RB_7 RB_8 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_9 RB_8 RB_9 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_10 RB_9 RB_10 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_11 RB_10 RB_11 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_12 RB_11 RB_12 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_13 RB_12 RB_13 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_14 RB_13 RB_14 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_15 RB_14 RB_15 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_16 RB_15 RB_16 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_17 RB_16 RB_17 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_18 RB_17 RB_18 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_19 RB_18 RB_19 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_20 RB_19 RB_20 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_21 RB_20 RB_21 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_22 RB_21 RB_22 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_23 RB_22 RB_23 VSS sky130_fd_pr__res_high_po_0p35 l=6.75
xrb_24 RB_23 VBPC VSS sky130_fd_pr__res_high_po_0p35 l=6.75

* ibp, 1 uA ptat bias for the amplifier
xmib IBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=2.9 ad=2.9 ps=21.16 pd=21.16

.ends nelda_ptat
