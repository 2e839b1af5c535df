nelda-ref buffer loop gain by Tian's method, probe between FB and INN

.include cells/nelda_core.spice
.include cells/nelda_amp.spice
.include cells/nelda_fbdiv.spice
.include cells/nelda_decap.spice

* range (1 for 0.9 V, 0 for 0.6 V) and the probe's injection, set for each run below
.param rng=1 vinj=1 iinj=0

* supply and pins
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 10
Ren VSUP EN 1k
Vrange RGS 0 {rng*vdd}
Rrange RGS RANGE 1k

* reference as in nelda_ref, opened at the divider tap
xcore VDD 0 EN 0 0 0 0 0 VDD VCORE IBP VG VG nelda_core
xamp VDD 0 EN IBP VCORE INN VREF nelda_amp
xdiv VDD 0 RANGE VREF FB nelda_fbdiv
xdecap VREF 0 nelda_decap
* sar dac load, 1 pF
XCdac VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* tian probe
Vprobe FB INN dc 0 ac {vinj}
Iprobe 0 FB dc 0 ac {iinj}

* node sets as in the other operating-point benches
.nodeset v(xcore.vbn)=0.5 v(xcore.vbp)={vdd-1.15} v(vg)=0.52 v(xcore.na)=0.9 v(xcore.vcp)={vdd-1.15} v(xcore.vbpc)={vdd-1.3} v(xcore.xptat.vnc)=0.85 v(vcore)=0.45 v(vref)={0.6+0.3*rng}

.control
set num_threads=1

* four runs of one copy, both ranges and both injections on one mismatch draw.
* Each reset solves the self-biased core again and can land it on its zero-current state, so the core
* is checked after every operating point.
set core_ok = 1
foreach range 1 0
  foreach inject 1 0
    alterparam rng = $range
    alterparam vinj = $inject
    let current = 1-$inject
    alterparam iinj = $&current
    reset
    op
    let vcore_run = v(vcore)*1000
    let vr1_run = v(xcore.xptat.sr1)*1000
    echo "core at range $range, voltage injection $inject: vcore $&vcore_run mV, v(r1) $&vr1_run mV"
    if (vcore_run le 225) | (vcore_run ge 900) | (vr1_run le 42) | (vr1_run ge 108)
      set core_ok = 0
    end
    if $range = 1
      if $inject = 1
        set vcore_mv = "$&vcore_run"
        set vr1_mv = "$&vr1_run"
      end
    end

    ac dec 20 1 100meg
    let fb_run = v(fb)
    let probe_run = i(vprobe)
    set run_$range$inject = $curplot
  end
end
echo "vcore_mv = $vcore_mv"
echo "vr1_mv = $vr1_mv"

* a dead core gives a loop gain on a false operating point, so print no figure then
if $core_ok = 1
  let thi = -1/(1-1/(2*({$run_11}.probe_run*{$run_10}.fb_run-{$run_11}.fb_run*{$run_10}.probe_run)+{$run_11}.fb_run+{$run_10}.probe_run))
  let tlo = -1/(1-1/(2*({$run_01}.probe_run*{$run_00}.fb_run-{$run_01}.fb_run*{$run_00}.probe_run)+{$run_01}.fb_run+{$run_00}.probe_run))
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
  echo "core check failed: vcore_mv or vr1_mv out of range in a run"
  foreach name ugf_hi ugf_lo pm_hi pm_lo loop_dc_hi_db loop_dc_lo_db ugf_hi_khz ugf_lo_khz pm_hi_deg pm_lo_deg pm_deg
    echo "$name = failed"
  end
end
.endc

.end
