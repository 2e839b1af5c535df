nelda-ref settling after the supply returns from an interruption

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* settled at the operating point, the supply falls over 1 us at 10 us, stays off for toff, then returns
* over 1 us (first copy) or 10 us (second copy); en and range follow the supply pin through 1 kohm
.param toff=20u back={11u+toff}
.csparam back={back}
.csparam stop={back+60u}
vsup1 vsup1 0 pwl(0 {vdd} 10u {vdd} 11u 0 {back} 0 {back+1u} {vdd})
rsup1 vsup1 vdd1 10
ren1 vdd1 en1 1k
rrange1 vdd1 range1 1k
xdut1 vdd1 0 en1 range1 0 0 0 0 0 vdd1 vref1 nelda_ref

vsup2 vsup2 0 pwl(0 {vdd} 10u {vdd} 11u 0 {back} 0 {back+10u} {vdd})
rsup2 vsup2 vdd2 10
ren2 vdd2 en2 1k
rrange2 vdd2 range2 1k
xdut2 vdd2 0 en2 range2 0 0 0 0 0 vdd2 vref2 nelda_ref

* idle dacs
vin vinsrc 0 0.45
rin vinsrc vin 1k
vsmp smp 0 1
xdac1 vref1 0 vin smp 0 0 0 0 0 0 sar_dac
xdac2 vref2 0 vin smp 0 0 0 0 0 0 sar_dac

* running state for the operating point; core nets go by their names in the flat extraction, as in psrr
.nodeset v(xdut1.xcore.vbn)=0.5 v(xdut1.xcore.vbp)={vdd-1.15} v(xdut1.vg)=0.52 v(xdut1.xcore.na)=0.9 v(xdut1.xcore.vcp)={vdd-1.15} v(xdut1.xcore.vbpc)={vdd-1.3} v(xdut1.xcore.xptat_vnc)=0.85 v(xdut1.vcore)=0.45 v(vref1)=0.9
.nodeset v(xdut2.xcore.vbn)=0.5 v(xdut2.xcore.vbp)={vdd-1.15} v(xdut2.vg)=0.52 v(xdut2.xcore.na)=0.9 v(xdut2.xcore.vcp)={vdd-1.15} v(xdut2.xcore.vbpc)={vdd-1.3} v(xdut2.xcore.xptat_vnc)=0.85 v(xdut2.vcore)=0.45 v(vref2)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref1 vref2 xdut1.xcore.xptat_sr1 xdut2.xcore.xptat_sr1

* The off time costs as much as the running circuit at a fixed step, so the step is held to 200 ns only:
* the settling times moved by under 0.2 us against a 50 ns step at ss_cold.
tran 200n $&stop
meas tran vr1_1 find v(xdut1.xcore.xptat_sr1) at=5u
meas tran vr1_2 find v(xdut2.xcore.xptat_sr1) at=5u
let vr1_1us_mv = vr1_1*1000
let vr1_10us_mv = vr1_2*1000
echo "vr1_1us_mv = $&vr1_1us_mv"
echo "vr1_10us_mv = $&vr1_10us_mv"

* a core that was not running before the interruption leaves no data, so the settling fails
if (vr1_1us_mv lt 42) | (vr1_1us_mv gt 108) | (vr1_10us_mv lt 42) | (vr1_10us_mv gt 108)
  echo "core check failed: v(r1) out of range before the interruption"
else
  let vref_1us = v(vref1)
  let vref_10us = v(vref2)
  let since_return = time - back
  setscale since_return
  wrdata interrupt.txt vref_1us vref_10us
end
.endc

.end
