.subckt nelda_fbdiv VDD VSS RANGE OUT FB

* range inverter
XMinvp RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider, 4 x 25.8 kohm
* 103 kohm in all holds the divider's thermal noise at vref near 30 uV rms at 8.7 uA, and leaves
* about 45 dB of loop gain
XRu4 OUT TAP3 VSS sky130_fd_pr__res_high_po_0p35 l=25
XRu3 TAP3 TAP2 VSS sky130_fd_pr__res_high_po_0p35 l=25
XRu2 TAP2 TAP1 VSS sky130_fd_pr__res_high_po_0p35 l=25
XRu1 TAP1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=25

* equal mim across every unit
* the capacitive divider matches the resistive one, so beta stays flat through the crossover and the
* input-pair gates load no tap pole
XCu4 OUT TAP3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu3 TAP3 TAP2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu2 TAP2 TAP1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCu1 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tap select, range 1 takes the half tap
* w=2 keeps the switch noise small beside the tap resistance
XMhn TAP2 RANGE FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhp TAP2 RANGEB FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn TAP3 RANGEB FB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp TAP3 RANGE FB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
Cwfb FB VSS 10f

.ends nelda_fbdiv
