nelda-ref output through a range change and an enable pulse

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins, 10 us ramp
* range falls at 150 us and rises at 300 us, enable is low from 450 to 500 us
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 10u {vdd} 450u {vdd} 450.001u 0 500u 0 500.001u {vdd})
ren ens en 1k
vrange rgs 0 pwl(0 0 10u {vdd} 150u {vdd} 150.001u 0 300u 0 300.001u {vdd})
rrange rgs range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* bench sar dac, idle with its top plate sampled
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(en) v(range)
* a 50 ns step moved the settling times by at most 0.4 us against 20 ns (reenable at tt)
tran 50n 650u

meas tran vref_hi avg v(vref) from=140u to=150u
meas tran vref_lo avg v(vref) from=290u to=300u
meas tran vref_off avg v(vref) from=490u to=500u
meas tran vref_back avg v(vref) from=640u to=650u
let vref_hi_mv = vref_hi*1000
let vref_lo_mv = vref_lo*1000
let vref_off_mv = vref_off*1000
let vref_back_mv = vref_back*1000
echo "vref_hi_mv = $&vref_hi_mv"
echo "vref_lo_mv = $&vref_lo_mv"
echo "vref_off_mv = $&vref_off_mv"
echo "vref_back_mv = $&vref_back_mv"

wrdata modes.txt v(vref) v(en) v(range)
.endc
.end
