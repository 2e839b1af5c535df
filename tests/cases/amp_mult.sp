kit fet m= against mult= and repeated units, vgs spread over 100 mismatch draws

* bare ngspice run, from a folder whose .spiceinit holds
*   set ngbehavior=hsa
*   set ng_nomodcheck
*   setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined )

.lib sky130.lib.spice tt_mm
.option seed=1
.temp 27

* one draw of each variant, diodes fed 1 uA a unit
.subckt draw vdd
ipone pone 0 1u
xpone pone pone vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipm pm 0 8u
xpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipmult pmult 0 1u
xpmult pmult pmult vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
iprep prep 0 8u
xprep1 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep2 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep3 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep4 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep5 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep6 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep7 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprep8 prep prep vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
inone vdd none 1u
xnone none none 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
inm vdd nm 8u
xnm nm nm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
inmult vdd nmult 1u
xnmult nmult nmult 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
inrep vdd nrep 8u
xnrep1 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep2 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep3 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep4 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep5 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep6 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep7 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrep8 nrep nrep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends draw

.subckt ten vdd
x0 vdd draw
x1 vdd draw
x2 vdd draw
x3 vdd draw
x4 vdd draw
x5 vdd draw
x6 vdd draw
x7 vdd draw
x8 vdd draw
x9 vdd draw
.ends ten

vdd vdd 0 1.8
x0 vdd ten
x1 vdd ten
x2 vdd ten
x3 vdd ten
x4 vdd ten
x5 vdd ten
x6 vdd ten
x7 vdd ten
x8 vdd ten
x9 vdd ten

.control
set num_threads=1
op

* gather the 100 draws of each variant
foreach name pone pm pmult prep none nm nmult nrep
  let {$name} = vector(100)
end
let k = 0
foreach outer 0 1 2 3 4 5 6 7 8 9
  foreach inner 0 1 2 3 4 5 6 7 8 9
    foreach name pone pm pmult prep
      let {$name}[$&k] = v(vdd) - v(x{$outer}.x{$inner}.{$name})
    end
    foreach name none nm nmult nrep
      let {$name}[$&k] = v(x{$outer}.x{$inner}.{$name})
    end
    let k = k + 1
  end
end

* spread in mV
foreach name pone pm pmult prep none nm nmult nrep
  let mean_v = mean({$name})
  let sigma_mv = 1000*sqrt(mean(({$name} - mean_v)^2))
  let mean_mv = 1000*mean_v
  echo "$name: vgs $&mean_mv mV, sigma $&sigma_mv mV"
end
.endc
.end
