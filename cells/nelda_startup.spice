.subckt nelda_startup VDD VSS EN VBP VBPC VBN VX NA VCP BYP BYPB

* enable
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* local nmos diode fed by a vbp copy, so the kick is on neither side of the comparison
xmp1 ND VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmd ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sense node: pull-up twice the pull-down
* the pull-up is cascoded from vbpc like the mirror, so a core whose cascodes are off reads as idle
* xmc2 at 2/1 um keeps the density of the mirror cascodes, so it sits at their vsg
xmp2 SC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc2 SENSE VBPC SC VDD sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmn SENSE ND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* leaker, a sink that needs no core current: 11 to 61 nA, a quarter of the pull-down or less.
* the sense node keeps about 0.6 V through a supply interruption at -40 C, clamped by the drain of xmc2 to the
* dead supply, and the leaker takes it under the first inverter's threshold within a few us of the return.
* four long devices set 100 to 320 nA, off while disabled, which xld mirrors into xleak at a ninth of the width
xlc1 LC1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlc2 LC2 VSS LC1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlc3 LC3 VSS LC2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlc4 LD VSS LC3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xld LD LD VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=1 as=1.0962 ad=1.0962 ps=8.14 pd=8.14
xleak SENSE LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* gate capacitor, so the supply ramp cannot couple the sense node high
xcs VSS SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* clear while disabled
xclr SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* two inverters
xi1p Q1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1n Q1 SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2p Q2 Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2n Q2 Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* kick, series pmos keeps it off while disabled
xmken NK ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmk VBN Q2 NK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ctat loop start: a vbp copy holds sn high until vx nears vgs6
* xls2 sinks about twenty times xls1's current at m6's vgs, so sn falls while vx is still about 100 mV short of it,
* far enough that the loop's own undershoot does not fire the kick again
xls1 SN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xls2 SN VX VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xlsc SN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlip SK SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlin SK SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* na start current: a ptat copy of about 15 uA at ss_cold, switched by sk, charges the 55 pF in about 3 us where m5 alone took 20 us;
* twice that overshoots na and starts no sooner
xlka NKA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
xlkb NA SK NKA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* filter bypass: bd sits at vdd while disabled and while the loop starts, then a replica of r3's current
* (one ptat and two ctat shares) discharges it, so the release moves by about 12 % with the supply and little with
* process and temperature, where the ptat copy alone varied by 1.9 times
* the stacks on vbp are 20 um2 to hold their offset down; those on vcp are 5 um2, because their gate load on vcp
* slowed the ctat loop's start and so the output on the 10 us supply ramp
xtp1 TP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtp2 TD VBP TP1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtc1 TC1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtc2 TD VCP TC1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtd TD TD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbd BD TD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbe BD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbk BD SK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbc VSS BD VSS VSS sky130_fd_pr__nfet_01v8 w=9.4 l=12 as=2.726 ad=2.726 ps=19.38 pd=19.38

* three inverters give byp and its complement sharp edges one gate delay apart
xb1p BDB BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb1n BDB BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb2p BYP BDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb2n BYP BDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb3p BYPB BYP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb3n BYPB BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends nelda_startup
