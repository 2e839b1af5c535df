nelda-ref core alone with the amplifier as its load: VCORE after a supply ramp

.include cells/nelda_startup.spice
.include cells/nelda_ptat.spice
.include cells/nelda_ctat.spice
.include cells/nelda_sum.spice
.include cells/nelda_core.spice
.include cells/nelda_amp.spice

* supply and enable
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 10
ven ens 0 pwl(0 0 10u {vdd})
ren ens en 1k

* vg joined to vx, as in nelda_ref
xdut vdd 0 en 0 0 0 0 0 vdd vcore ibp vx vx nelda_core

* next stage: ibp into the amplifier's bias diode, vcore on its input gates
vinn innsrc 0 0.45
rinn innsrc inn 1k
xamp vdd 0 en ibp vcore inn out nelda_amp

.control
set num_threads=1
save v(vcore) v(xdut.xptat.sr1)
tran 20n 60u
meas tran vcore_avg avg v(vcore) from=55u to=60u
meas tran vr1_avg avg v(xdut.xptat.sr1) from=55u to=60u
let vr1_mv = vr1_avg*1000
let vcore_mv = vcore_avg*1000
echo "vr1_mv = $&vr1_mv"

* a core left in its zero-current state must not pass on a low vcore
if (vr1_mv > 42) & (vr1_mv < 108)
  echo "vcore_mv = $&vcore_mv"
else
  echo "core not running: R1 carries $&vr1_mv mV, outside 42 to 108 mV"
  echo "vcore_mv = failed"
end
.endc
.end
