nelda-ref core held on its zero-current state, then released with supply and enable steady

.include cells/nelda_ref.spice

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {vdd}
rrange rgs range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* state of the operating point without node sets, mismatch sample 16 at tt
* The pmos mirror gates sit near ground, but vbpc is held 0.2 V below vdd, so every cascode is off.
* Core nets go by their names in the flat extraction, as in tc.
.ic v(xdut.xcore.vbn)=0.037 v(xdut.xcore.vbp)=0.008 v(xdut.xcore.vcp)=0.005 v(xdut.xcore.vbpc)={vdd-0.2} v(xdut.vcore)=0 v(xdut.vg)=0 v(vref)=0

.control
set num_threads=1

* left alone, leakage frees the nominal core only after milliseconds, so 60 us shows whether the start-up acts
* within the row's 50 us
tran 100n 60u

let running = v(xdut.xcore.xptat_sr1) gt 0.042
let start_s = vecmin(time*running + 1*(1-running))
meas tran vr1_end avg v(xdut.xcore.xptat_sr1) from=40u to=60u
meas tran vcore_end avg v(xdut.vcore) from=40u to=60u
let vr1_mv = vr1_end*1000
let vcore_mv = vcore_end*1000
echo "vr1_mv = $&vr1_mv"
echo "vcore_mv = $&vcore_mv"
if start_s lt 1
  let start_us = start_s*1e6
  echo "start_us = $&start_us"
else
  echo "core still on its zero-current state after 60 us"
  echo "start_us = failed"
end
.endc
.end
