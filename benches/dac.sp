nelda_ref reference under SAR DAC conversions at a 20 MHz bit rate

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins, 10 us ramp
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k
vrange rangesrc 0 pwl(0 0 10u {vdd})
rrange rangesrc range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* dac load, charge sensed between vref and the array
vdac vref vrefdac 0
vin vinsrc 0 0.45
rin vinsrc vin 1k
xdac vrefdac 0 vin smp sel1 sel2 sel3 sel4 sel5 sel6 sar_dac

* conversions from 100 us, 550 ns each, codes 0x200, 0x1ff, 0x000 and 0x155 repeated
* the codes switch the MSB both ways, and near-zero codes draw the most charge. A set bit holds
* its plate on VREF until the next sample phase, and plate 6 stands for the rest of the array.
vsmp smp 0 pulse(1 0 100.046u 1n 1n 502n 550n)
vsel1 sel1 0 pwl(0 0 4n 0 50n 0 52n 1 552n 1 554n 0 600n 0 602n 1 650n 1 652n 0
+ 1150n 0 1152n 1 1200n 1 1202n 0 1700n 0 1702n 1 1750n 1 1752n 0 2204n 0) r=4n td=100u
vsel2 sel2 0 pwl(0 0 4n 0 100n 0 102n 1 150n 1 152n 0 650n 0 652n 1 1102n 1 1104n 0
+ 1200n 0 1202n 1 1250n 1 1252n 0 1750n 0 1752n 1 2202n 1 2204n 0) r=4n td=100u
vsel3 sel3 0 pwl(0 0 4n 0 150n 0 152n 1 200n 1 202n 0 700n 0 702n 1 1102n 1 1104n 0
+ 1250n 0 1252n 1 1300n 1 1302n 0 1800n 0 1802n 1 1850n 1 1852n 0 2204n 0) r=4n td=100u
vsel4 sel4 0 pwl(0 0 4n 0 200n 0 202n 1 250n 1 252n 0 750n 0 752n 1 1102n 1 1104n 0
+ 1300n 0 1302n 1 1350n 1 1352n 0 1850n 0 1852n 1 2202n 1 2204n 0) r=4n td=100u
vsel5 sel5 0 pwl(0 0 4n 0 250n 0 252n 1 300n 1 302n 0 800n 0 802n 1 1102n 1 1104n 0
+ 1350n 0 1352n 1 1400n 1 1402n 0 1900n 0 1902n 1 1950n 1 1952n 0 2204n 0) r=4n td=100u
vsel6 sel6 0 pwl(0 0 4n 0 300n 0 302n 1 350n 1 352n 0 850n 0 852n 1 1102n 1 1104n 0
+ 1400n 0 1402n 1 1450n 1 1452n 0 1950n 0 1952n 1 2202n 1 2204n 0) r=4n td=100u

* strobe rises 2.5 ns before the end of each bit cycle, never in the sample phase
vtick tick 0 pulse(0 1 100.047u 1n 1n 10n 50n)
vwindow window 0 pulse(0 1 100.060u 1n 1n 489n 550n)
bstrobe strobe 0 v = v(tick)*v(window)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vrefdac vdac#branch strobe sel1 sel2 sel3 sel4 sel5 sel6 xdac.bot1 xdac.bot2 xdac.bot3 xdac.bot4 xdac.bot5 xdac.bot6
tran 5n 152.82u

* 96 conversions
meas tran dac_charge integ vdac#branch from=100u to=152.8u
let dac_charge_pc = dac_charge/96*1e12
print dac_charge_pc

let bot1 = v(xdac.bot1)
let bot2 = v(xdac.bot2)
let bot3 = v(xdac.bot3)
let bot4 = v(xdac.bot4)
let bot5 = v(xdac.bot5)
let bot6 = v(xdac.bot6)
wrdata dac.txt vref strobe sel1 sel2 sel3 sel4 sel5 sel6 bot1 bot2 bot3 bot4 bot5 bot6
.endc

.end
