nelda-ref supply current, enabled and idle, after a 10 us supply ramp

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 10u {vdd})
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
meas tran isup avg i(vsup) from=100u to=120u
meas tran vref_iq avg v(vref) from=100u to=120u
let idd_ua = -isup*1e6
let vref_iq_mv = vref_iq*1000
echo "idd_ua = $&idd_ua"
echo "vref_iq_mv = $&vref_iq_mv"
.endc
.end
