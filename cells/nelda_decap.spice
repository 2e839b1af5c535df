.subckt nelda_decap VREF VSS

* mim over the moscap, same footprint
XCmim VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112

* moscap, 53 x 2000 um2
XMcap VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=20 m=53 ad=29 as=29 pd=200.58 ps=200.58

.ends nelda_decap
