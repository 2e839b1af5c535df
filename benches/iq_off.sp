nelda-ref supply current with EN held low, after a 10 us supply ramp

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins, EN held at 0
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 0
ren ens en 1k
vrange rgs 0 pwl(0 0 10u {vdd})
rrange rgs range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* bench sar dac, idle with its top plate sampled
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 pwl(0 0 10u 1)
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

.control
set num_threads=1
tran 100n 120u
meas tran isup_off avg i(vsup) from=100u to=120u
meas tran vref_off avg v(vref) from=100u to=120u
meas tran vcore_off avg v(xdut.vcore) from=100u to=120u
let idd_off_na = -isup_off*1e9
let vref_off_mv = vref_off*1000
let vcore_off_mv = vcore_off*1000
echo "idd_off_na = $&idd_off_na"
echo "vref_off_mv = $&vref_off_mv"
echo "vcore_off_mv = $&vcore_off_mv"
.endc
.end
