* cgm_bias start-up from supply ramps
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice

* Supply ramps of 1 us and 50 us
vdda vdda 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddb vddb 0 pwl(0 0 0.2u 0 50.2u {vdd})

* Fast ramp block with gate loads and N unit probe
xbiasa vbna vbpa vdda 0 cgm_bias
xloadna 0 vbna 0 0 sky130_fd_pr__nfet_01v8 w=320 l=0.2 nf=40 ad=92.8 as=92.8 pd=663.2 ps=663.2
xloadpa vdda vbpa vdda vdda sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=60 ad=139.2 as=139.2 pd=994.8 ps=994.8
eunita dunita 0 vbna 0 1
vunita dunita dunitma 0
xunita dunitma vbna sunita 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrunita sunita 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.2

* Slow ramp block with gate loads and N unit probe
xbiasb vbnb vbpb vddb 0 cgm_bias
xloadnb 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 w=320 l=0.2 nf=40 ad=92.8 as=92.8 pd=663.2 ps=663.2
xloadpb vddb vbpb vddb vddb sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=60 ad=139.2 as=139.2 pd=994.8 ps=994.8
eunitb dunitb 0 vbnb 0 1
vunitb dunitb dunitmb 0
xunitb dunitmb vbnb sunitb 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrunitb sunitb 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.2

.control
set num_threads=1
save v(vdda) v(vddb) i(vunita) i(vunitb)
echo "cgm_bias_start: running 80 us from zero supply"
tran 5n 80u 0 10n

* Settling time after the 90 % supply crossing, per ramp
foreach ramp a b
  let supply = v(vdd$ramp)
  let unit = i(vunit$ramp) * 1e6
  let count = length(unit)
  let final = unit[count - 1]
  if final < 10
    echo "cgm_bias_start: ERROR, ramp $ramp ends without the running state"
    quit 1
  end
  let above = supply ge 0.9 * supply[count - 1]
  let t90 = vecmin(above * time + (1 - above) * 1)
  let outside = abs(unit - final) gt 0.05 * final
  let tlast = vecmax(outside * time)
  let settle = tlast - t90
  if settle < 0
    let settle = 0
  end
  echo "ramp $ramp: N unit current $&final uA, 90 % supply at $&t90 s, last outside 5 % at $&tlast s"
  let start_us_$ramp = settle * 1e6
  let in_final_ua_$ramp = final
end

* Name the figures by ramp time
let start_us_1us = start_us_a
let start_us_50us = start_us_b
let in_final_ua_1us = in_final_ua_a
let in_final_ua_50us = in_final_ua_b
print start_us_1us start_us_50us in_final_ua_1us in_final_ua_50us
quit 0
.endc
.end
