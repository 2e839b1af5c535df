nelda-ref supply rejection at the buffer output

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply and pins, ac on the supply behind its 10 ohm
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {range*vdd}
rrange rgs range 1k
.param range=1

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 0.9 V range
op
let core_vr1_mv = v(xdut.xcore.xptat_sr1)*1000
let core_vcore_mv = v(xdut.vcore)*1000
echo "core_vr1_mv = $&core_vr1_mv"
echo "core_vcore_mv = $&core_vcore_mv"
set core_ok = 1
if (core_vr1_mv lt 42) | (core_vr1_mv gt 108) | (core_vcore_mv lt 225) | (core_vcore_mv gt 900)
  set core_ok = 0
end

* the ac run solves the same operating point again from the same node sets
if $core_ok = 1
  ac dec 20 1 100meg
  let rej = -db(v(vref)/v(vdd))
  let rej_core = -db(v(xdut.vcore)/v(vdd))
  let rej_vx = -db(v(xdut.vg)/v(vdd))
  meas ac psrr_dc_db find rej at=1
  meas ac psrr_100k_db find rej at=100k
  meas ac psrr_core_dc_db find rej_core at=1
  let psrr_worst_db = vecmin(rej)
  echo "psrr_worst_db = $&psrr_worst_db"
  wrdata psrr.txt rej rej_core rej_vx
else
  echo "core check failed on the 0.9 V range"
  echo "psrr_dc_db = failed"
  echo "psrr_100k_db = failed"
  echo "psrr_core_dc_db = failed"
end

* 0.6 V range
alterparam range=0
reset
op
let core_vr1_lo_mv = v(xdut.xcore.xptat_sr1)*1000
let core_vcore_lo_mv = v(xdut.vcore)*1000
echo "core_vr1_lo_mv = $&core_vr1_lo_mv"
echo "core_vcore_lo_mv = $&core_vcore_lo_mv"
set core_ok = 1
if (core_vr1_lo_mv lt 42) | (core_vr1_lo_mv gt 108) | (core_vcore_lo_mv lt 225) | (core_vcore_lo_mv gt 900)
  set core_ok = 0
end

if $core_ok = 1
  ac dec 20 1 100meg
  let rej_lo = -db(v(vref)/v(vdd))
  meas ac psrr_dc_lo_db find rej_lo at=1
  meas ac psrr_100k_lo_db find rej_lo at=100k
  let psrr_worst_lo_db = vecmin(rej_lo)
  echo "psrr_worst_lo_db = $&psrr_worst_lo_db"
  wrdata psrr_lo.txt rej_lo
else
  echo "core check failed on the 0.6 V range"
  echo "psrr_dc_lo_db = failed"
  echo "psrr_100k_lo_db = failed"
end
.endc
.end
