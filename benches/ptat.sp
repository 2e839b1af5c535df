nelda-ref ptat block run: voltage across R1 and IPTAT against VT ln 8

.include cells/nelda_startup.spice
.include cells/nelda_ptat.spice
.include cells/nelda_ctat.spice
.include cells/nelda_sum.spice

* supply and enable
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 10u {vdd})
ren ens en 1k

* the core's blocks, wired as in nelda_core
xstart vdd 0 en vbp vbpc vbn vg na vcp byp bypb nelda_startup
xptat vdd 0 en vbp vbpc vbn ibp nelda_ptat
xctat vdd 0 en vbp vbpc vg vg vcp na nelda_ctat
xsum vdd 0 vbp vbpc vcp byp bypb 0 0 0 0 0 vdd vcore nelda_sum

* the amplifier's bias diode as the load of ibp
xbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* die temperature as a voltage, for the thermal voltage
btemp tdie 0 v=temper

.control
set num_threads=1
save v(xptat.sr1) v(tdie) @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id] @m.xptat.xmib.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u
meas tran vr1 avg v(xptat.sr1) from=50u to=60u
meas tran iptat avg @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id] from=50u to=60u
meas tran ibias avg @m.xptat.xmib.msky130_fd_pr__nfet_01v8[id] from=50u to=60u
meas tran tdie find v(tdie) at=60u
let vt_ln8_mv = 1.380649e-23*(tdie+273.15)/1.602177e-19*ln(8)*1000
let vr1_mv = vr1*1000
let vr1_ratio = vr1_mv/vt_ln8_mv
let iptat_ua = iptat*1e6
let ibp_ua = ibias*1e6
echo "vr1_mv = $&vr1_mv"
echo "vt_ln8_mv = $&vt_ln8_mv"
echo "vr1_ratio = $&vr1_ratio"
echo "iptat_ua = $&iptat_ua"
echo "ibp_ua = $&ibp_ua"
.endc
.end
