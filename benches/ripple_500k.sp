nelda_ref reference under a 50 mV, 500 kHz supply square wave

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply steady from its operating point, then 20 periods of the square wave from 10 us, behind the 10 ohm
vsup vdc 0 {vdd}
vripple vsup vdc pulse(0 50m 10u 1n 1n 999n 2u)
rsup vsup vdd 10
ven ensrc 0 {vdd}
ren ensrc en 1k
vrange rangesrc 0 {vdd}
rrange rangesrc range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* idle dac: top plate sampling, every plate on VSS
vin vinsrc 0 0.45
rin vinsrc vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

* Nets inside the drawn core go by their names in its flat extraction, as in the psrr bench.
.nodeset v(xdut.xcore.vbn)=0.5 v(xdut.xcore.vbp)={vdd-1.15} v(xdut.vg)=0.52 v(xdut.xcore.na)=0.9 v(xdut.xcore.vcp)={vdd-1.15} v(xdut.xcore.vbpc)={vdd-1.3} v(xdut.xcore.xptat_vnc)=0.85 v(xdut.vcore)=0.45 v(vref)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the transient starts from this operating point, so a dead core writes no trace
op
let core_vr1_mv = v(xdut.xcore.xptat_sr1)*1000
let core_vcore_mv = v(xdut.vcore)*1000
echo "core_vr1_mv = $&core_vr1_mv"
echo "core_vcore_mv = $&core_vcore_mv"
if (core_vr1_mv gt 42) & (core_vr1_mv lt 108) & (core_vcore_mv gt 225) & (core_vcore_mv lt 900)
  save vref vdd

  * a 5 ns step gave the peaks of a 2 ns step within 0.03 uV at the three corners
  tran 5n 50u
  let vdd_pin = v(vdd)
  wrdata ripple_500k.txt vref vdd_pin
else
  echo "core check failed"
end
.endc

.end
