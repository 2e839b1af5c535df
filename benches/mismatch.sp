nelda-ref output on the 0.9 V range for one mismatch sample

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
tran 100n 100u
meas tran vref_avg avg v(vref) from=95u to=100u
meas tran vcore_avg avg v(xdut.vcore) from=95u to=100u
* Nets inside the drawn core go by their names in its flat extraction (xdut.xcore.xptat_sr1 for sr1 of
* xptat): signoff maps schematic probe names only through listed cells, and nelda_ref is left unlisted so
* that the core's layout stays in use. Under --schematic these probes do not resolve and the run fails.
meas tran vr1_avg avg v(xdut.xcore.xptat_sr1) from=95u to=100u
let vref_mv = vref_avg*1000
let vcore_mv = vcore_avg*1000
let vr1_mv = vr1_avg*1000
echo "vref_mv = $&vref_mv"
echo "vcore_mv = $&vcore_mv"
echo "vr1_mv = $&vr1_mv"
.endc
.end
