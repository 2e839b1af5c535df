.subckt nelda_sum VDD VSS VBP VBPC VCP BYP VCORE

* m10, one ptat unit
xm10 D10 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm10c VR3 VBPC D10 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* m11, two ctat units
xm11a D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11b D11 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 nf=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm11c VR3 VBPC D11 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 as=5.8 ad=5.8 ps=41.16 pd=41.16

* r3, nine units of the r2 unit so that a trim can tap it, from vr3 ahead of the filter
xr3_1 VR3 R3_1 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_6 R3_5 R3_6 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_7 R3_6 R3_7 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_8 R3_7 R3_8 VSS sky130_fd_pr__res_high_po_1p41 l=30
xr3_9 R3_8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=30

* output filter: rf, 3.0 Mohm in sixty 0.35 um poly units, into cf, 22 pF at tt, a pole near 2.4 kHz
* the buffer's gate takes no dc current, so rf drops nothing
* cf is mos gate under a mim; the gates sit at vcore in weak inversion and still give 4.3 to 5.7 ff/um2
xrf_1 VR3 RF_1 VSS sky130_fd_pr__res_high_po_0p35 l=50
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

* bypass of rf while the core starts, so that r3 charges cf in about 1.4 us instead of 66 us
* w=1 keeps the charge it leaves on cf when it opens near 0.25 mV at vcore, where w=4 left 0.5 mV
xmbyp VR3 BYP VCORE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends nelda_sum
