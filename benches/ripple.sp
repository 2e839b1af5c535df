nelda_ref reference under a 50 mV, 10 MHz supply square wave

.include cells/nelda_ref.spice
.include benches/sar_dac.spice

* supply with 300 periods of the square wave from 100 us, 0 to 50 mV, behind the 10 ohm
* 40 periods leave the mean of vref still moving at ss_cold, so the run goes on to 130 us
vsup vramp 0 pwl(0 0 10u {vdd})
vripple vsup vramp pulse(0 50m 100u 1n 1n 49n 100n)
rsup vsup vdd 10
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k
vrange rangesrc 0 pwl(0 0 10u {vdd})
rrange rangesrc range 1k

xdut vdd 0 en range 0 0 0 0 0 vdd vref nelda_ref

* idle dac: top plate sampling, every plate on VSS
vin vinsrc 0 0.45
rin vinsrc vin 1k
vsmp smp 0 1
xdac vref 0 vin smp 0 0 0 0 0 0 sar_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd
tran 5n 130.01u
let vdd_pin = v(vdd)
wrdata ripple.txt vref vdd_pin
.endc

.end
