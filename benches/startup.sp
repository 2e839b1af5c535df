nelda-ref start-up from the enable edge and after a 1 ms supply ramp

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* first run: supply steady, enable rises at 20 us; second run: supply and enable ramp over 1 ms
.param vstart={vdd} ramp=1n enable=20u
vsup vsup 0 pwl(0 {vstart} 1n {vstart} {ramp} {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
ren ens en 1k
vrange rgs 0 pwl(0 {vstart} 1n {vstart} {ramp} {vdd})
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
* Nets inside the drawn core go by their names in its flat extraction (xdut.xcore.xptat_sr1 for sr1 of
* xptat): signoff maps schematic probe names only through listed cells, and nelda_ref is left unlisted so
* that the core's layout stays in use. Under --schematic these probes do not resolve and the run fails.
save v(vref) v(xdut.xcore.xptat_sr1) v(xdut.xcore.byp)

* core current from the drop across r1, which holds on the extracted core
* the run goes on 310 us past the edge, because the filter recovers from its bypass with 66 us
tran 20n 330u
meas tran vr1_at find v(xdut.xcore.xptat_sr1) at=60u
let vr1_mv = vr1_at*1000
echo "vr1_mv = $&vr1_mv"
wrdata startup_en.txt v(vref) v(xdut.xcore.byp)

alterparam vstart=0
alterparam ramp=1m
alterparam enable=0
reset
save v(vref)
tran 100n 1.15m
wrdata startup_slow.txt v(vref)
.endc
.end
