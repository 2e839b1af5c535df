.subckt nelda_amp VDD VSS EN IBP INP INN OUT

* enable inverter
XMinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias diode and mirrors
* l=2 keeps the tail copy accurate at the 0.15 to 0.2 V of vsd it gets at ss_cold
XMbias IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* tail, 8 x 1 uA, sets the internal poles well above the crossover
XMtail CS IBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcbias VCN IBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, n-well on its common source
* four repeated units a side for matching, w/l 400 in all keeps vsg near 1 V at ss_cold
XMinp1 DP INP CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinp2 DP INP CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinp3 DP INP CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinp4 DP INP CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinn1 DN INN CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinn2 DN INN CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinn3 DN INN CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMinn4 DN INN CS CS sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* diode loads and cross-coupled pair, repeated units of w=1 l=2
* the cross pair cancels 4/5 of the diode conductance, so the gain into the mirrors rises by 5 and
* gm per unit of output current by 9. Repeated units keep the mismatch of that ratio small, because
* the loads latch once it reaches 1.
XMdp1 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp3 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp4 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp5 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp1 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp2 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp3 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp4 DP DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn1 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn2 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn3 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn4 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn5 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn1 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn2 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn3 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn4 DN DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inn side up through the pmos diode, 6/5 of the diode current
XMup PG DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* b = 11 on the pmos side
XMout OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=11 ad=2.9 as=2.9 pd=20.58 ps=20.58

* inp side into the cascoded sink, 66/5 of the diode current to match the source
XMsink SD DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=66 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas OUT VCN SD VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias
* the resistor drop sets the sink vds near 0.3 V, so the sink stays saturated on the 0.6 V range
XRcas VCN VNB VSS sky130_fd_pr__res_high_po_0p35 l=330
XMcd VNB VNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable
XMoffb IBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffg PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp DP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoffn DN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoffc VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pulls the decap down in a few microseconds
XMoffo OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
Cwibp IBP VSS 20f
Cwout OUT VSS 50f

.ends nelda_amp
