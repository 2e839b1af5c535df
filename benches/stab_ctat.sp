nelda-ref ctat loop gain by Tian's method, probe between the core's VX and VG pins

.include cells/nelda_core.spice
.include cells/nelda_amp.spice
.include cells/nelda_fbdiv.spice
.include cells/nelda_decap.spice
.include benches/sar_dac.spice

.param vinj=1 iinj=0

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {vdd}
rrange rgs range 1k

* nelda_ref opened between vx and vg
xcore vdd 0 en 0 0 0 0 0 vdd vcore ibp vg vx nelda_core
xamp vdd 0 en ibp vcore fb vref nelda_amp
xdiv vdd 0 range vref fb nelda_fbdiv
xdecap vref 0 nelda_decap

* bench sar dac, idle with its top plate sampled
vin vins 0 0.45
rin vins vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

* tian probe
vprobe vx vg dc 0 ac {vinj}
iprobe 0 vx dc 0 ac {iinj}

.nodeset v(xcore.vbn)=0.5 v(xcore.vbp)={vdd-1.15} v(vg)=0.52 v(xcore.na)=0.9 v(xcore.vcp)={vdd-1.15} v(xcore.vbpc)={vdd-1.3} v(xcore.xptat.vnc)=0.85 v(vcore)=0.45 v(vref)=0.9

.control
set num_threads=1

* voltage injection
op
let core_vr1_mv = v(xcore.xptat.sr1)*1000
let core_vcore_mv = v(vcore)*1000
echo "core_vr1_mv = $&core_vr1_mv"
echo "core_vcore_mv = $&core_vcore_mv"
set core_ok = 1
if (core_vr1_mv lt 42) | (core_vr1_mv gt 108) | (core_vcore_mv lt 225) | (core_vcore_mv gt 900)
  set core_ok = 0
end
ac dec 20 10 100meg

* current injection
alterparam vinj=0
alterparam iinj=1
reset
op
let core_vr1_i_mv = v(xcore.xptat.sr1)*1000
let core_vcore_i_mv = v(vcore)*1000
echo "core_vr1_i_mv = $&core_vr1_i_mv"
echo "core_vcore_i_mv = $&core_vcore_i_mv"
if (core_vr1_i_mv lt 42) | (core_vr1_i_mv gt 108) | (core_vcore_i_mv lt 225) | (core_vcore_i_mv gt 900)
  set core_ok = 0
end
ac dec 20 10 100meg

* each ac run solves the operating point again from the same node sets, as the op before it
if $core_ok = 1
  let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(vx)-ac1.v(vx)*ac2.i(vprobe))+ac1.v(vx)+ac2.i(vprobe)))
  let loop_db = db(loop)
  let loop_ph = 180+cph(loop)*180/pi
  meas ac ugf when loop_db=0
  meas ac pm_deg find loop_ph when loop_db=0
  let loop_dc_db = loop_db[0]
  let ugf_khz = ugf/1000
  echo "loop_dc_db = $&loop_dc_db"
  echo "ugf_khz = $&ugf_khz"
else
  echo "core check failed"
  echo "ugf = failed"
  echo "pm_deg = failed"
  echo "loop_dc_db = failed"
  echo "ugf_khz = failed"
end
.endc
.end
