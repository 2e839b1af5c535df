nelda-ref decoupling capacitance at the buffer output levels

.include cells/nelda_decap.spice

* one copy per bias, so a single ac run serves all three
V054 B054 0 dc 0.54 ac 1
xdecap054 B054 0 nelda_decap
V060 B060 0 dc 0.6 ac 1
xdecap060 B060 0 nelda_decap
V090 B090 0 dc 0.9 ac 1
xdecap090 B090 0 nelda_decap

.control
set num_threads=1
ac lin 1 10k 10k
let cdec_054_pf = -imag(i(v054))/(2*pi*10k)*1e12
let cdec_060_pf = -imag(i(v060))/(2*pi*10k)*1e12
let cdec_090_pf = -imag(i(v090))/(2*pi*10k)*1e12
echo "cdec_054_pf = $&cdec_054_pf"
echo "cdec_060_pf = $&cdec_060_pf"
echo "cdec_090_pf = $&cdec_090_pf"
.endc

.end
