nelda-ref output on both ranges after a 10 us supply ramp

.include cells/nelda_ref.spice

* supply and pins
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 10u {vdd})
ren ens en 1k
vrange rgs 0 pwl(0 0 10u {vdd} 150u {vdd} 150.001u 0)
rrange rgs range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

.control
set num_threads=1
tran 100n 250u
meas tran vref_hi avg v(vref) from=95u to=100u
meas tran vcore_hi avg v(xdut.vcore) from=95u to=100u
meas tran vref_lo avg v(vref) from=245u to=250u
let vref_hi_mv = vref_hi*1000
let vref_lo_mv = vref_lo*1000
let offset_hi_mv = (vref_hi-2*vcore_hi)*1000
echo "vref_hi_mv = $&vref_hi_mv"
echo "vref_lo_mv = $&vref_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
.endc
.end
