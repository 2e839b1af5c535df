nelda-ref amplifier tail headroom with INP at 0.48 V

.include cells/nelda_core.spice
.include cells/nelda_amp.spice
.include cells/nelda_fbdiv.spice
.include cells/nelda_decap.spice

* supply and pins
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 10
Ven ENS 0 {vdd}
Ren ENS EN 1k
Vrange RGS 0 {vdd}
Rrange RGS RANGE 1k

* real core for the tail bias, INP held at the top of the VCORE range through the core's 200 kohm
xcore VDD 0 EN 0 0 0 0 0 VDD VCORE IBP VG VG nelda_core
Vinp INPS 0 0.48
Rinp INPS INP 200k

xamp VDD 0 EN IBP INP FB VREF nelda_amp
xdiv VDD 0 RANGE VREF FB nelda_fbdiv
xdecap VREF 0 nelda_decap
XCdac VREF 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* node sets as in the other operating-point benches. Without them, mismatch samples 12 and 30 at tt land the core on its zero-current state.
.nodeset v(xcore.vbn)=0.5 v(xcore.vbp)={vdd-1.15} v(vg)=0.52 v(xcore.na)=0.9 v(xcore.vcp)={vdd-1.15} v(xcore.vbpc)={vdd-1.3} v(xcore.xptat.vnc)=0.85 v(vcore)=0.45 v(vref)=0.9

.control
set num_threads=1
op
let vcore_mv = v(vcore)*1000
let vr1_mv = v(xcore.xptat.sr1)*1000
echo "vcore_mv = $&vcore_mv"
echo "vr1_mv = $&vr1_mv"

* a dead core leaves the tail without current and a false margin, so print none then
if (vcore_mv gt 225) & (vcore_mv lt 900) & (vr1_mv gt 42) & (vr1_mv lt 108)
  let vref_mv = v(vref)*1000
  let tail_vsd_mv = (v(vdd)-v(xamp.cs))*1000
  * vdsat is read from the device, which works while nelda_amp is simulated as its schematic.
  * tail_vsd_mv comes from node voltages alone and still holds once the cell is extracted and renumbered.
  let tail_vdsat_mv = abs(@m.xamp.xmtail.msky130_fd_pr__pfet_01v8[vdsat])*1000
  let tail_margin = tail_vsd_mv-tail_vdsat_mv
  echo "vref_mv = $&vref_mv"
  echo "tail_vsd_mv = $&tail_vsd_mv"
  echo "tail_vdsat_mv = $&tail_vdsat_mv"
  echo "tail_margin_mv = $&tail_margin"
else
  echo "core check failed: vcore_mv or vr1_mv out of range"
  echo "vref_mv = failed"
  echo "tail_vsd_mv = failed"
  echo "tail_vdsat_mv = failed"
  echo "tail_margin_mv = failed"
end
.endc

.end
