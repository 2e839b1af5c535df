nelda-ref ten-bit settling from the enable edge at the lowest and the highest trim code

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* two copies, code 000000 and code 111111, enable rising at 20 us with the supply steady
vsup1 vsup1 0 {vdd}
rsup1 vsup1 vdd1 10
ven1 ensrc1 0 pwl(0 0 20u 0 20.001u {vdd})
ren1 ensrc1 en1 1k
vrange1 rangesrc1 0 {vdd}
rrange1 rangesrc1 range1 1k
xdut1 vdd1 0 en1 range1 0 0 0 0 0 0 vref1 nelda_ref

vsup2 vsup2 0 {vdd}
rsup2 vsup2 vdd2 10
ven2 ensrc2 0 pwl(0 0 20u 0 20.001u {vdd})
ren2 ensrc2 en2 1k
vrange2 rangesrc2 0 {vdd}
rrange2 rangesrc2 range2 1k
xdut2 vdd2 0 en2 range2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 vref2 nelda_ref

* idle dacs
vin vinsrc 0 0.45
rin vinsrc vin 1k
vsmp smp 0 1
xdac1 vref1 0 vin smp 0 0 0 0 0 0 sar_dac
xdac2 vref2 0 vin smp 0 0 0 0 0 0 sar_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref1 vref2
tran 50n 330u
let vref_low = v(vref1)
let vref_high = v(vref2)
wrdata ready_codes.txt vref_low vref_high
.endc

.end
