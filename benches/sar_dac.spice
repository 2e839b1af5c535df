* bench SAR DAC, the five largest plates of a 1 pF binary array and the rest lumped

* plate drive from a 0 to 1 V select with 2 ns edges
* the select's lower half moves the VSS switch and its upper half the VREF switch, so the two
* switches never conduct together and a plate never shorts VREF to VSS
.func sar_vref_on(x) {max(0, min(1, 2*x-1))}
.func sar_vss_on(x) {max(0, min(1, 1-2*x))}

.subckt sar_dac VREF VSS VIN SMP SEL1 SEL2 SEL3 SEL4 SEL5 SEL6

* array, unit 1 pF/1024, c = 2 fF/um2 (w+0.15)(l+0.15)
xc1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 512 units
xc2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 256 units
xc3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 128 units
xc4 top bot4 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 $ 64 units
xc5 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 32 units
xc6 top bot6 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 32 units lumped, the rest of the array

* top-plate sampling
xsmp top gsmp VIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF settles well inside the 50 ns sample phase
bsmp dsmp VSS v = {vdd}*max(0, min(1, v(SMP, VSS)))
rsmp dsmp gsmp 200

* VREF switches, n-well on VREF
* gate from VREF - vdd (on) to vdd (off), from a source hung on VREF as a bootstrapped driver is
xp1 bot1 gp1 VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 512-unit plate within 1 mV about 5 ns after its edge at ss_cold
xp2 bot2 gp2 VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with the plate
xp3 bot3 gp3 VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with the plate
xp4 bot4 gp4 VREF VREF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with the plate
xp5 bot5 gp5 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the plate
xp6 bot6 gp6 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as plate 5
bp1 dp1 VREF v = -{vdd}*sar_vref_on(v(SEL1, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL1, VSS)))
bp2 dp2 VREF v = -{vdd}*sar_vref_on(v(SEL2, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL2, VSS)))
bp3 dp3 VREF v = -{vdd}*sar_vref_on(v(SEL3, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL3, VSS)))
bp4 dp4 VREF v = -{vdd}*sar_vref_on(v(SEL4, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL4, VSS)))
bp5 dp5 VREF v = -{vdd}*sar_vref_on(v(SEL5, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL5, VSS)))
bp6 dp6 VREF v = -{vdd}*sar_vref_on(v(SEL6, VSS)) + ({vdd}-v(VREF, VSS))*(1-sar_vref_on(v(SEL6, VSS)))
rp1 dp1 gp1 200
rp2 dp2 gp2 200
rp3 dp3 gp3 200
rp4 dp4 gp4 200
rp5 dp5 gp5 200
rp6 dp6 gp6 200

* VSS switches
xn1 bot1 gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 512-unit plate within 1 mV about 5 ns after its edge at ss_cold
xn2 bot2 gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled with the plate
xn3 bot3 gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ scaled with the plate
xn4 bot4 gn4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ scaled with the plate
xn5 bot5 gn5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest in the bins
xn6 bot6 gn6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as plate 5
bn1 dn1 VSS v = {vdd}*sar_vss_on(v(SEL1, VSS))
bn2 dn2 VSS v = {vdd}*sar_vss_on(v(SEL2, VSS))
bn3 dn3 VSS v = {vdd}*sar_vss_on(v(SEL3, VSS))
bn4 dn4 VSS v = {vdd}*sar_vss_on(v(SEL4, VSS))
bn5 dn5 VSS v = {vdd}*sar_vss_on(v(SEL5, VSS))
bn6 dn6 VSS v = {vdd}*sar_vss_on(v(SEL6, VSS))
rn1 dn1 gn1 200
rn2 dn2 gn2 200
rn3 dn3 gn3 200
rn4 dn4 gn4 200
rn5 dn5 gn5 200
rn6 dn6 gn6 200

* comparator input
ctop top VSS 20f $ comparator gate and wiring, estimate
.ends sar_dac
