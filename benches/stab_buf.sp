nelda-ref buffer loop gain by Tian's method, probe between FB and INN

.include cells/nelda_core.spice
.include cells/nelda_amp.spice
.include cells/nelda_fbdiv.spice
.include cells/nelda_decap.spice

* reference as in nelda_ref, opened at the divider tap, with a tian probe
.subckt stab_copy VSUP RGS VREF FB vinj=0 iinj=0
Rsup VSUP VDD 10
Ren VSUP EN 1k
Rrange RGS RANGE 1k
xcore VDD 0 EN VCORE IBP VG VG nelda_core
xamp VDD 0 EN IBP VCORE INN VREF nelda_amp
xdiv VDD 0 RANGE VREF FB nelda_fbdiv
xdecap VREF 0 nelda_decap
* sar dac load, 1 pF
XCdac VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Vprobe FB INN dc 0 ac {vinj}
Iprobe 0 FB dc 0 ac {iinj}
.ends stab_copy

* one copy for each range and injection, so a single operating point serves every ac run.
* Each reset would solve the self-biased core again and can land it on its zero-current state.
Vsup VSUP 0 {vdd}
Vhigh RGHI 0 {vdd}
xhv VSUP RGHI VREFHV FBHV stab_copy vinj=1 iinj=0
xhi VSUP RGHI VREFHI FBHI stab_copy vinj=0 iinj=1
xlv VSUP 0 VREFLV FBLV stab_copy vinj=1 iinj=0
xli VSUP 0 VREFLI FBLI stab_copy vinj=0 iinj=1

* node sets as in the other operating-point benches, by the flat names of the extracted core
.nodeset v(xhv.xcore.vbn)=0.5 v(xhv.xcore.vbp)={vdd-1.15} v(xhv.vg)=0.52 v(xhv.xcore.na)=0.9 v(xhv.xcore.vcp)={vdd-1.15} v(xhv.xcore.vbpc)={vdd-1.3} v(xhv.xcore.xptat_vnc)=0.85 v(xhv.vcore)=0.45 v(vrefhv)=0.9
.nodeset v(xhi.xcore.vbn)=0.5 v(xhi.xcore.vbp)={vdd-1.15} v(xhi.vg)=0.52 v(xhi.xcore.na)=0.9 v(xhi.xcore.vcp)={vdd-1.15} v(xhi.xcore.vbpc)={vdd-1.3} v(xhi.xcore.xptat_vnc)=0.85 v(xhi.vcore)=0.45 v(vrefhi)=0.9
.nodeset v(xlv.xcore.vbn)=0.5 v(xlv.xcore.vbp)={vdd-1.15} v(xlv.vg)=0.52 v(xlv.xcore.na)=0.9 v(xlv.xcore.vcp)={vdd-1.15} v(xlv.xcore.vbpc)={vdd-1.3} v(xlv.xcore.xptat_vnc)=0.85 v(xlv.vcore)=0.45 v(vreflv)=0.6
.nodeset v(xli.xcore.vbn)=0.5 v(xli.xcore.vbp)={vdd-1.15} v(xli.vg)=0.52 v(xli.xcore.na)=0.9 v(xli.xcore.vcp)={vdd-1.15} v(xli.xcore.vbpc)={vdd-1.3} v(xli.xcore.xptat_vnc)=0.85 v(xli.vcore)=0.45 v(vrefli)=0.6

.control
set num_threads=1

* core check, every copy
* The core is simulated from its extraction, and signoff maps schematic probe names only below a top-level
* instance, not below stab_copy, so v(r1) is probed by its flat name (xcore.xptat_sr1). Under --schematic
* these probes do not resolve and the run fails.
op
set core_ok = 1
foreach copy xhv xhi xlv xli
  let vcore_mv = v({$copy}.vcore)*1000
  let vr1_mv = v({$copy}.xcore.xptat_sr1)*1000
  echo "core of $copy: vcore $&vcore_mv mV, v(r1) $&vr1_mv mV"
  if (vcore_mv le 225) | (vcore_mv ge 900) | (vr1_mv le 42) | (vr1_mv ge 108)
    set core_ok = 0
  end
end
let vcore_mv = v(xhv.vcore)*1000
let vr1_mv = v(xhv.xcore.xptat_sr1)*1000
echo "vcore_mv = $&vcore_mv"
echo "vr1_mv = $&vr1_mv"

ac dec 20 1 100meg

* a dead core gives a loop gain on a false operating point, so print no figure then
if $core_ok = 1
  let thi = -1/(1-1/(2*(i(v.xhv.vprobe)*v(fbhi)-v(fbhv)*i(v.xhi.vprobe))+v(fbhv)+i(v.xhi.vprobe)))
  let tlo = -1/(1-1/(2*(i(v.xlv.vprobe)*v(fbli)-v(fblv)*i(v.xli.vprobe))+v(fblv)+i(v.xli.vprobe)))
  let thi_db = db(thi)
  let tlo_db = db(tlo)
  let thi_ph = 180+cph(thi)*180/pi
  let tlo_ph = 180+cph(tlo)*180/pi
  meas ac ugf_hi when thi_db=0
  meas ac ugf_lo when tlo_db=0
  meas ac pm_hi find thi_ph when thi_db=0
  meas ac pm_lo find tlo_ph when tlo_db=0
  let loop_dc_hi_db = thi_db[0]
  let loop_dc_lo_db = tlo_db[0]
  let ugf_hi_khz = ugf_hi/1000
  let ugf_lo_khz = ugf_lo/1000
  let pm_deg = pm_hi
  if pm_lo lt pm_hi
    let pm_deg = pm_lo
  end
  echo "loop_dc_hi_db = $&loop_dc_hi_db"
  echo "loop_dc_lo_db = $&loop_dc_lo_db"
  echo "ugf_hi_khz = $&ugf_hi_khz"
  echo "ugf_lo_khz = $&ugf_lo_khz"
  echo "pm_hi_deg = $&pm_hi"
  echo "pm_lo_deg = $&pm_lo"
  echo "pm_deg = $&pm_deg"
else
  echo "core check failed: vcore_mv or vr1_mv out of range in a copy"
  foreach name ugf_hi ugf_lo pm_hi pm_lo loop_dc_hi_db loop_dc_lo_db ugf_hi_khz ugf_lo_khz pm_hi_deg pm_lo_deg pm_deg
    echo "$name = failed"
  end
end
.endc

.end
