.subckt nelda_fbdiv VDD VSS RANGE OUT FB

* range inverter
XMinvp RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider, 4 x 250 kohm
* 1 Mohm in all still leaves about 60 dB of loop gain
XRu4 OUT TAP3 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRu3 TAP3 TAP2 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRu2 TAP2 TAP1 VSS sky130_fd_pr__res_high_po_0p35 l=250
XRu1 TAP1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=250

* equal mim across every unit
* the capacitive divider matches the resistive one, so beta stays flat through the crossover and the
* input-pair gates load no tap pole
XCu4 OUT TAP3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu3 TAP3 TAP2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu2 TAP2 TAP1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu1 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tap select, range 1 takes the half tap
XMhn TAP2 RANGE FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp TAP2 RANGEB FB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn TAP3 RANGEB FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp TAP3 RANGE FB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate
Cwfb FB VSS 10f

.ends nelda_fbdiv
