nelda-ref output sag under a 1.4 uA load step on both ranges

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* one copy a range, each with its own supply and a load step at 100 us
vsup1 vsup1 0 pwl(0 0 10u {vdd})
rsup1 vsup1 vdd1 10
ven1 ensrc1 0 pwl(0 0 10u {vdd})
ren1 ensrc1 en1 1k
vrange1 rangesrc1 0 pwl(0 0 10u {vdd})
rrange1 rangesrc1 range1 1k
xdut1 vdd1 0 en1 range1 0 0 0 0 0 vdd1 vref1 nelda_ref
iload1 vref1 0 pwl(0 0 100u 0 100.001u 1.4u)

vsup2 vsup2 0 pwl(0 0 10u {vdd})
rsup2 vsup2 vdd2 10
ven2 ensrc2 0 pwl(0 0 10u {vdd})
ren2 ensrc2 en2 1k
vrange2 rangesrc2 0 0
rrange2 rangesrc2 range2 1k
xdut2 vdd2 0 en2 range2 0 0 0 0 0 vdd2 vref2 nelda_ref
iload2 vref2 0 pwl(0 0 100u 0 100.001u 1.4u)

* idle dacs
vin vinsrc 0 0.45
rin vinsrc vin 1k
vsmp smp 0 1
xdac1 vref1 0 vin smp 0 0 0 0 0 0 sar_dac
xdac2 vref2 0 vin smp 0 0 0 0 0 0 sar_dac

.control
set num_threads=1
save vref1 vref2
tran 100n 120u
meas tran hi_before avg v(vref1) from=95u to=100u
meas tran hi_after avg v(vref1) from=115u to=120u
meas tran lo_before avg v(vref2) from=95u to=100u
meas tran lo_after avg v(vref2) from=115u to=120u
let load_sag_mv = (hi_before-hi_after)*1000
let load_sag_lo_mv = (lo_before-lo_after)*1000
let vref_hi_mv = hi_before*1000
let vref_lo_mv = lo_before*1000
echo "vref_hi_mv = $&vref_hi_mv"
echo "vref_lo_mv = $&vref_lo_mv"

* a dead or railed output sags by nothing, so print no sag unless both outputs are in their windows
if (vref_hi_mv gt 810) & (vref_hi_mv lt 990) & (vref_lo_mv gt 540) & (vref_lo_mv lt 660)
  echo "load_sag_mv = $&load_sag_mv"
  echo "load_sag_lo_mv = $&load_sag_lo_mv"
else
  echo "output outside its window before the load step"
  echo "load_sag_mv = failed"
  echo "load_sag_lo_mv = failed"
end
.endc

.end
