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

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* bench sar dac, idle with its top plate sampled
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

* Nets inside the drawn core go by their names in its flat extraction (xdut.xcore.xptat_sr1 for sr1 of
* xptat): signoff maps schematic probe names only through listed cells, and nelda_ref is left unlisted so
* that the core's layout stays in use. Under --schematic these probes do not resolve and the run fails.
.nodeset v(xdut.xcore.vbn)=0.5 v(xdut.xcore.vbp)={vdd-1.15} v(xdut.vg)=0.52 v(xdut.xcore.na)=0.9 v(xdut.xcore.vcp)={vdd-1.15} v(xdut.xcore.vbpc)={vdd-1.3} v(xdut.xcore.xptat_vnc)=0.85 v(xdut.vcore)=0.45 v(vref)=0.9

* At the default reltol of 1e-3 the sweep lands some points up to 0.3 mV off the curve after gmin stepping;
* 1e-5 keeps every point within 5 uV of a far tighter run (doc/failures.rst).
.options reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* core check at the corner's temperature
op
let core_vr1_mv = v(xdut.xcore.xptat_sr1)*1000
let core_vcore_mv = v(xdut.vcore)*1000
echo "core_vr1_mv = $&core_vr1_mv"
echo "core_vcore_mv = $&core_vcore_mv"
set core_ok = 1
if (core_vr1_mv lt 42) | (core_vr1_mv gt 108) | (core_vcore_mv lt 225) | (core_vcore_mv gt 900)
  set core_ok = 0
end

* core check at every step of the sweep, whose window spans the ptat voltage across r1 from -40 to 85 C
dc temp -40 85 5
let sweep_vr1_min_mv = vecmin(v(xdut.xcore.xptat_sr1))*1000
let sweep_vr1_max_mv = vecmax(v(xdut.xcore.xptat_sr1))*1000
let sweep_vcore_min_mv = vecmin(v(xdut.vcore))*1000
let sweep_vcore_max_mv = vecmax(v(xdut.vcore))*1000
echo "sweep_vr1_min_mv = $&sweep_vr1_min_mv"
echo "sweep_vr1_max_mv = $&sweep_vr1_max_mv"
if (sweep_vr1_min_mv lt 42) | (sweep_vr1_max_mv gt 108) | (sweep_vcore_min_mv lt 225) | (sweep_vcore_max_mv gt 900)
  set core_ok = 0
end

* the post reads tc.txt, so a failed core writes none and the post fails too
if $core_ok = 1
  wrdata tc.txt v(vref) v(xdut.vcore)
else
  echo "core check failed"
  echo "tc_ppm = failed"
end
.endc
.end
