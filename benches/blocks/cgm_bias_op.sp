* cgm_bias operating point
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice

* Supply and block
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cgm_bias

* Gate loads, 40 N units and 60 P units
xloadn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=320 l=0.2 nf=40 ad=92.8 as=92.8 pd=663.2 ps=663.2
xloadp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=60 ad=139.2 as=139.2 pd=994.8 ps=994.8

* N unit probe, degenerated like the unit, drain held at vbn
eunitn dunit 0 vbn 0 1
vunitn dunit dunitm 0
xunitn dunitm vbn sunit 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrunitn sunit 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.2

* P unit probe on its own supply, drain held at vbp
vddp vddp 0 {vdd}
eunitp punit 0 vbp 0 1
vunitp punitm punit 0
xunitp punitm vbp vddp vddp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Resistor probe, same size as the multiplier resistor
vres rtop 0 1
xres rtop 0 0 sky130_fd_pr__res_high_po w=2 l=5.9

.control
set num_threads=1
echo "cgm_bias_op: solving the operating point"
op

* Collect figures
let in_ua = i(vunitn) * 1e6
let gm_n_ms = @m.xunitn.msky130_fd_pr__nfet_01v8[gm] * 1e3
let ip_ua = i(vunitp) * 1e6
let startup_ua = abs(@m.xbias.xsp.msky130_fd_pr__pfet_01v8[id]) * 1e6 + abs(@m.xbias.xsi.msky130_fd_pr__nfet_01v8[id]) * 1e6
let idd_ua = -i(vdd) * 1e6
let r_kohm = -1 / i(vres) / 1e3
let gm_r = gm_n_ms * r_kohm
let vbn_v = v(vbn)
let vbp_v = v(vbp)

* Running state is reached when the N unit carries at least 10 uA
if in_ua < 10
  echo "cgm_bias_op: ERROR, operating point is not the running state"
  quit 1
end

print in_ua gm_n_ms ip_ua startup_ua idd_ua r_kohm gm_r vbn_v vbp_v
quit 0
.endc
.end
