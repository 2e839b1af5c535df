nelda-ref start-up kick after the enable edge, the core's blocks as schematics

.include cells/nelda_startup.spice
.include cells/nelda_ptat.spice
.include cells/nelda_ctat.spice
.include cells/nelda_sum.spice

* supply steady, enable rises at 20 us
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 pwl(0 0 20u 0 20.001u {vdd})
ren ens en 1k

* the core's blocks, wired as in nelda_core
xstart vdd 0 en vbp vbpc vbn vg na vcp byp bypb nelda_startup
xptat vdd 0 en vbp vbpc vbn ibp nelda_ptat
xctat vdd 0 en vbp vbpc vg vg vcp na nelda_ctat
xsum vdd 0 vbp vbpc vcp byp bypb 0 0 0 0 0 vdd vcore nelda_sum

* the amplifier's bias diode as the load of ibp
xbias ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
save v(xptat.sr1) @m.xstart.xmk.msky130_fd_pr__pfet_01v8[id] @m.xptat.xm1.msky130_fd_pr__nfet_01v8[id]
tran 20n 100u
let kick = abs(@m.xstart.xmk.msky130_fd_pr__pfet_01v8[id])
let core = abs(@m.xptat.xm1.msky130_fd_pr__nfet_01v8[id])
meas tran kick_at find kick at=60u
meas tran core_at find core at=60u
meas tran vr1_at find v(xptat.sr1) at=60u
let kick_na = kick_at*1e9
let core_ua = core_at*1e6
let vr1_mv = vr1_at*1000
echo "kick_na = $&kick_na"
echo "core_ua = $&core_ua"
echo "vr1_mv = $&vr1_mv"

* a core that never started has no share to give
if (vr1_mv gt 42) & (vr1_mv lt 108)
  let kick_pct = kick_at/core_at*100
  echo "kick_pct = $&kick_pct"
else
  echo "core check failed: v(r1) out of range 40 us after the enable edge"
  echo "kick_pct = failed"
end
.endc
.end
