nelda-ref box-method temperature coefficient on the 0.9 V range

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {vdd}
rrange rgs range 1k

xdut vdd 0 en range vref nelda_ref

* bench sar dac, idle with its top plate sampled
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

.nodeset v(xdut.xcore.vbn)=0.5 v(xdut.xcore.vbp)={vdd-1.15} v(xdut.vg)=0.52 v(xdut.xcore.xctat.na)=0.9 v(xdut.xcore.vcp)={vdd-1.15} v(xdut.xcore.vbpc)={vdd-1.3} v(xdut.xcore.xptat.vnc)=0.85 v(xdut.vcore)=0.45 v(vref)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* core check: the ptat voltage across r1 within a factor of 2 of its design value over the whole range
op
let core_vr1_mv = v(xdut.xcore.xptat.sr1)*1000
let core_vcore_mv = v(xdut.vcore)*1000
echo "core_vr1_mv = $&core_vr1_mv"
if (core_vr1_mv lt 42) | (core_vr1_mv gt 108) | (core_vcore_mv lt 225) | (core_vcore_mv gt 900)
  echo "Error: the core is off or on a false operating point"
end

dc temp -40 85 5
wrdata tc.txt v(vref) v(xdut.vcore)
.endc
.end
