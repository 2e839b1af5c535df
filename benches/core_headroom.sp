nelda-ref headroom of the core's mirror units, the core's blocks as schematics

.include cells/nelda_startup.spice
.include cells/nelda_ptat.spice
.include cells/nelda_ctat.spice
.include cells/nelda_sum.spice
.include cells/nelda_amp.spice
.include cells/nelda_fbdiv.spice
.include cells/nelda_decap.spice

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 10
ven ens 0 {vdd}
ren ens en 1k
vrange rgs 0 {vdd}
rrange rgs range 1k

* the core's blocks, wired as in nelda_core, into the buffer
xstart vdd 0 en vbp vbpc vbn vg na vcp byp bypb nelda_startup
xptat vdd 0 en vbp vbpc vbn ibp nelda_ptat
xctat vdd 0 en vbp vbpc vg vg vcp na nelda_ctat
xsum vdd 0 vbp vbpc vcp byp bypb 0 0 0 0 0 vdd vcore nelda_sum
xamp vdd 0 en ibp vcore fb vref nelda_amp
xdiv vdd 0 range vref fb nelda_fbdiv
xdecap vref 0 nelda_decap

.nodeset v(vbn)=0.5 v(vbp)={vdd-1.15} v(vg)=0.52 v(na)=0.9 v(vcp)={vdd-1.15} v(vbpc)={vdd-1.3} v(xptat.vnc)=0.85 v(vcore)=0.45 v(vref)=0.9

.control
set num_threads=1
op
let vr1_mv = v(xptat.sr1)*1000
let vcore_mv = v(vcore)*1000
echo "vr1_mv = $&vr1_mv"
echo "vcore_mv = $&vcore_mv"

* vsd less vdsat of every mirror unit; a dead core gives no margin
if (vr1_mv gt 42) & (vr1_mv lt 108) & (vcore_mv gt 225) & (vcore_mv lt 900)
  let m3_mv = (v(vdd)-v(xptat.d3)-abs(@m.xptat.xm3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m4_mv = (v(vdd)-v(xptat.d4)-abs(@m.xptat.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m5_mv = (v(vdd)-v(xctat.d5)-abs(@m.xctat.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m8_mv = (v(vdd)-v(xctat.d8)-abs(@m.xctat.xm8.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m9_mv = (v(vdd)-v(xctat.d9)-abs(@m.xctat.xm9.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m10_mv = (v(vdd)-v(xsum.d10)-abs(@m.xsum.xm10.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m11a_mv = (v(vdd)-v(xsum.d11)-abs(@m.xsum.xm11a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m11b_mv = (v(vdd)-v(xsum.d11)-abs(@m.xsum.xm11b.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let least = m3_mv
  foreach unit m4_mv m5_mv m8_mv m9_mv m10_mv m11a_mv m11b_mv
    if $unit lt least
      let least = $unit
    end
  end
  echo "m3_mv = $&m3_mv"
  echo "m4_mv = $&m4_mv"
  echo "m5_mv = $&m5_mv"
  echo "m8_mv = $&m8_mv"
  echo "m9_mv = $&m9_mv"
  echo "m10_mv = $&m10_mv"
  echo "m11a_mv = $&m11a_mv"
  echo "m11b_mv = $&m11b_mv"
  let m3c_mv = (v(xptat.d3)-v(vbp)-abs(@m.xptat.xm3c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m8c_mv = (v(xctat.d8)-v(vcp)-abs(@m.xctat.xm8c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m9c_mv = (v(xctat.d9)-v(vg)-abs(@m.xctat.xm9c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m5c_mv = (v(xctat.d5)-v(na)-abs(@m.xctat.xm5c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "m3c_mv = $&m3c_mv"
  echo "m5c_mv = $&m5c_mv"
  echo "m8c_mv = $&m8c_mv"
  echo "m9c_mv = $&m9c_mv"
  echo "core_margin_mv = $&least"
else
  echo "core check failed: vr1_mv or vcore_mv out of range"
  let m3c_mv = (v(xptat.d3)-v(vbp)-abs(@m.xptat.xm3c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m8c_mv = (v(xctat.d8)-v(vcp)-abs(@m.xctat.xm8c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m9c_mv = (v(xctat.d9)-v(vg)-abs(@m.xctat.xm9c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  let m5c_mv = (v(xctat.d5)-v(na)-abs(@m.xctat.xm5c.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "m3c_mv = $&m3c_mv"
  echo "m5c_mv = $&m5c_mv"
  echo "m8c_mv = $&m8c_mv"
  echo "m9c_mv = $&m9c_mv"
  echo "core_margin_mv = failed"
end
.endc
.end
