.subckt nelda_sum VDD VSS VBP VBPC VCP BYP BYPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE

* m10, one ptat unit
xm10 D10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm10c VR3 VBPC D10 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* m11, two ctat units
xm11a D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11b D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11c VR3 VBPC D11 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 as=5.8 ad=5.8 ps=41.16 pd=41.16

* r3, the r2 unit: eight units below the trim span and xr3_9 across it, 64.8 kohm at the middle code
* the fine string carries 17.5 % of xr3_9's current, so its heads (no temperature coefficient, 38 % of a 578 ohm
* unit) move the span's coefficient by only 3 %, and its 63 steps of 101 ohm are 0.148 to 0.164 % of the output
xr3_1 S0 R3_1 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_6 R3_5 R3_6 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_7 R3_6 R3_7 VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_8 R3_7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=32.15
xr3_9 VR3 S0 VSS sky130_fd_pr__res_high_po_1p41 l=32.15

* the code picks one of the 64 taps through a binary tree of nmos switches, one level a bit, so no decoder;
* vt drives only rf and the buffer's gate, so the tree carries no dc current
* while the bypass is on, cf charges through the selected path, so the switches are 1.68 um wide: at 0.42 um
* their 36 kohm at ss_cold held the output back by 0.3 us on the 10 us supply ramp
* trim string and tree, typed out by nelda/tree.py
* fine string across xr3_9, s0 at its foot and vr3 at its head
xrt_1 S0 S1 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_2 S1 S2 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_3 S2 S3 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_4 S3 S4 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_5 S4 S5 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_6 S5 S6 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_7 S6 S7 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_8 S7 S8 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_9 S8 S9 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_10 S9 S10 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_11 S10 S11 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_12 S11 S12 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_13 S12 S13 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_14 S13 S14 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_15 S14 S15 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_16 S15 S16 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_17 S16 S17 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_18 S17 S18 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_19 S18 S19 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_20 S19 S20 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_21 S20 S21 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_22 S21 S22 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_23 S22 S23 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_24 S23 S24 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_25 S24 S25 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_26 S25 S26 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_27 S26 S27 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_28 S27 S28 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_29 S28 S29 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_30 S29 S30 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_31 S30 S31 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_32 S31 S32 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_33 S32 S33 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_34 S33 S34 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_35 S34 S35 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_36 S35 S36 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_37 S36 S37 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_38 S37 S38 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_39 S38 S39 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_40 S39 S40 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_41 S40 S41 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_42 S41 S42 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_43 S42 S43 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_44 S43 S44 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_45 S44 S45 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_46 S45 S46 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_47 S46 S47 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_48 S47 S48 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_49 S48 S49 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_50 S49 S50 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_51 S50 S51 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_52 S51 S52 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_53 S52 S53 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_54 S53 S54 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_55 S54 S55 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_56 S55 S56 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_57 S56 S57 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_58 S57 S58 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_59 S58 S59 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_60 S59 S60 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_61 S60 S61 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_62 S61 S62 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
xrt_63 S62 VR3 VSS sky130_fd_pr__res_high_po_1p41 l=1.3
* complements of the code
xtb0p TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb0n TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb1p TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb1n TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb2p TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb2n TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb3p TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb3n TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb4p TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb4n TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb5p TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtb5n TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* tree level 0, trim0
xt0_0 S0 TRIMB0 N1_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_1 S1 TRIM0 N1_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_2 S2 TRIMB0 N1_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_3 S3 TRIM0 N1_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_4 S4 TRIMB0 N1_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_5 S5 TRIM0 N1_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_6 S6 TRIMB0 N1_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_7 S7 TRIM0 N1_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_8 S8 TRIMB0 N1_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_9 S9 TRIM0 N1_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_10 S10 TRIMB0 N1_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_11 S11 TRIM0 N1_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_12 S12 TRIMB0 N1_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_13 S13 TRIM0 N1_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_14 S14 TRIMB0 N1_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_15 S15 TRIM0 N1_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_16 S16 TRIMB0 N1_8 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_17 S17 TRIM0 N1_8 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_18 S18 TRIMB0 N1_9 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_19 S19 TRIM0 N1_9 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_20 S20 TRIMB0 N1_10 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_21 S21 TRIM0 N1_10 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_22 S22 TRIMB0 N1_11 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_23 S23 TRIM0 N1_11 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_24 S24 TRIMB0 N1_12 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_25 S25 TRIM0 N1_12 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_26 S26 TRIMB0 N1_13 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_27 S27 TRIM0 N1_13 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_28 S28 TRIMB0 N1_14 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_29 S29 TRIM0 N1_14 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_30 S30 TRIMB0 N1_15 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_31 S31 TRIM0 N1_15 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_32 S32 TRIMB0 N1_16 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_33 S33 TRIM0 N1_16 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_34 S34 TRIMB0 N1_17 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_35 S35 TRIM0 N1_17 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_36 S36 TRIMB0 N1_18 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_37 S37 TRIM0 N1_18 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_38 S38 TRIMB0 N1_19 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_39 S39 TRIM0 N1_19 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_40 S40 TRIMB0 N1_20 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_41 S41 TRIM0 N1_20 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_42 S42 TRIMB0 N1_21 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_43 S43 TRIM0 N1_21 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_44 S44 TRIMB0 N1_22 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_45 S45 TRIM0 N1_22 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_46 S46 TRIMB0 N1_23 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_47 S47 TRIM0 N1_23 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_48 S48 TRIMB0 N1_24 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_49 S49 TRIM0 N1_24 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_50 S50 TRIMB0 N1_25 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_51 S51 TRIM0 N1_25 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_52 S52 TRIMB0 N1_26 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_53 S53 TRIM0 N1_26 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_54 S54 TRIMB0 N1_27 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_55 S55 TRIM0 N1_27 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_56 S56 TRIMB0 N1_28 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_57 S57 TRIM0 N1_28 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_58 S58 TRIMB0 N1_29 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_59 S59 TRIM0 N1_29 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_60 S60 TRIMB0 N1_30 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_61 S61 TRIM0 N1_30 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_62 S62 TRIMB0 N1_31 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt0_63 VR3 TRIM0 N1_31 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* tree level 1, trim1
xt1_0 N1_0 TRIMB1 N2_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_1 N1_1 TRIM1 N2_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_2 N1_2 TRIMB1 N2_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_3 N1_3 TRIM1 N2_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_4 N1_4 TRIMB1 N2_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_5 N1_5 TRIM1 N2_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_6 N1_6 TRIMB1 N2_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_7 N1_7 TRIM1 N2_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_8 N1_8 TRIMB1 N2_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_9 N1_9 TRIM1 N2_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_10 N1_10 TRIMB1 N2_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_11 N1_11 TRIM1 N2_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_12 N1_12 TRIMB1 N2_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_13 N1_13 TRIM1 N2_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_14 N1_14 TRIMB1 N2_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_15 N1_15 TRIM1 N2_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_16 N1_16 TRIMB1 N2_8 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_17 N1_17 TRIM1 N2_8 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_18 N1_18 TRIMB1 N2_9 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_19 N1_19 TRIM1 N2_9 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_20 N1_20 TRIMB1 N2_10 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_21 N1_21 TRIM1 N2_10 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_22 N1_22 TRIMB1 N2_11 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_23 N1_23 TRIM1 N2_11 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_24 N1_24 TRIMB1 N2_12 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_25 N1_25 TRIM1 N2_12 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_26 N1_26 TRIMB1 N2_13 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_27 N1_27 TRIM1 N2_13 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_28 N1_28 TRIMB1 N2_14 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_29 N1_29 TRIM1 N2_14 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_30 N1_30 TRIMB1 N2_15 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt1_31 N1_31 TRIM1 N2_15 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* tree level 2, trim2
xt2_0 N2_0 TRIMB2 N3_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_1 N2_1 TRIM2 N3_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_2 N2_2 TRIMB2 N3_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_3 N2_3 TRIM2 N3_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_4 N2_4 TRIMB2 N3_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_5 N2_5 TRIM2 N3_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_6 N2_6 TRIMB2 N3_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_7 N2_7 TRIM2 N3_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_8 N2_8 TRIMB2 N3_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_9 N2_9 TRIM2 N3_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_10 N2_10 TRIMB2 N3_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_11 N2_11 TRIM2 N3_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_12 N2_12 TRIMB2 N3_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_13 N2_13 TRIM2 N3_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_14 N2_14 TRIMB2 N3_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt2_15 N2_15 TRIM2 N3_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* tree level 3, trim3
xt3_0 N3_0 TRIMB3 N4_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_1 N3_1 TRIM3 N4_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_2 N3_2 TRIMB3 N4_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_3 N3_3 TRIM3 N4_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_4 N3_4 TRIMB3 N4_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_5 N3_5 TRIM3 N4_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_6 N3_6 TRIMB3 N4_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt3_7 N3_7 TRIM3 N4_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* tree level 4, trim4
xt4_0 N4_0 TRIMB4 N5_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt4_1 N4_1 TRIM4 N5_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt4_2 N4_2 TRIMB4 N5_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt4_3 N4_3 TRIM4 N5_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* tree level 5, trim5
xt5_0 N5_0 TRIMB5 VT VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xt5_1 N5_1 TRIM5 VT VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* end of trim string and tree

* output filter: rf, 3.0 Mohm in sixty 0.35 um poly units, into cf, 22 pF at tt, a pole near 2.4 kHz
* the buffer's gate takes no dc current, so rf drops nothing
* cf is mos gate under a mim; the gates sit at vcore in weak inversion and still give 4.3 to 5.7 ff/um2
xrf_1 VT RF_1 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_2 RF_1 RF_2 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_3 RF_2 RF_3 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_4 RF_3 RF_4 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_5 RF_4 RF_5 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_6 RF_5 RF_6 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_7 RF_6 RF_7 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_8 RF_7 RF_8 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_9 RF_8 RF_9 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_10 RF_9 RF_10 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_11 RF_10 RF_11 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_12 RF_11 RF_12 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_13 RF_12 RF_13 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_14 RF_13 RF_14 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_15 RF_14 RF_15 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_16 RF_15 RF_16 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_17 RF_16 RF_17 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_18 RF_17 RF_18 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_19 RF_18 RF_19 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_20 RF_19 RF_20 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_21 RF_20 RF_21 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_22 RF_21 RF_22 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_23 RF_22 RF_23 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_24 RF_23 RF_24 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_25 RF_24 RF_25 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_26 RF_25 RF_26 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_27 RF_26 RF_27 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_28 RF_27 RF_28 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_29 RF_28 RF_29 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_30 RF_29 RF_30 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_31 RF_30 RF_31 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_32 RF_31 RF_32 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_33 RF_32 RF_33 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_34 RF_33 RF_34 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_35 RF_34 RF_35 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_36 RF_35 RF_36 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_37 RF_36 RF_37 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_38 RF_37 RF_38 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_39 RF_38 RF_39 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_40 RF_39 RF_40 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_41 RF_40 RF_41 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_42 RF_41 RF_42 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_43 RF_42 RF_43 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_44 RF_43 RF_44 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_45 RF_44 RF_45 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_46 RF_45 RF_46 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_47 RF_46 RF_47 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_48 RF_47 RF_48 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_49 RF_48 RF_49 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_50 RF_49 RF_50 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_51 RF_50 RF_51 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_52 RF_51 RF_52 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_53 RF_52 RF_53 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_54 RF_53 RF_54 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_55 RF_54 RF_55 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_56 RF_55 RF_56 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_57 RF_56 RF_57 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_58 RF_57 RF_58 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_59 RF_58 RF_59 VSS sky130_fd_pr__res_high_po_0p35 l=50
xrf_60 RF_59 VCORE VSS sky130_fd_pr__res_high_po_0p35 l=50
xcf1 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf2 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf3 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf4 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf5 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf6 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf7 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcf8 VSS VCORE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcfm VCORE VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bypass of rf while the core starts, so that cf charges to the trimmed tap in about 1.6 us instead of 66 us
* w=1 keeps the charge it leaves on cf near 1 fC; xmbypd, half its width with both ends on vcore and driven by
* the complement a gate delay later, takes that charge back
xmbyp VT BYP VCORE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmbypd VCORE BYPB VCORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends nelda_sum
