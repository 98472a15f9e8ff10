* lna_core small-signal response
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice
.include ../../circuits/gate_replica.spice
.include ../../circuits/lna_core.spice

* Supply, bias and replica
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cgm_bias
xreplica vg1 vcas vbn vbp vdd 0 gate_replica

* Core with its pair's loop closed
xcore inp inn coutp coutn coutn coutp vg1 vcas vbn 0 vdd 0 lna_core $ low_gain low: high gain

* Source: 50 Ohm per side through 1 nF
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n

* Next stage: the buffer's input, 35 fF per side, and its wiring
cbufp coutp 0 60f
cbufn coutn 0 60f

.control
set num_threads=1
echo "lna_core_ac: solving the operating point"
op

* Headroom
let pin_v = v(inp)
let out_v = v(coutp)
let m1_sat_v = @m.xcore.xm1p0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm1p0.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_sat_v = @m.xcore.xm1cp.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm1cp.msky130_fd_pr__nfet_01v8[vdsat]
let m3_sat_v = @m.xcore.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
let core_ma = @m.xcore.xm1p0.msky130_fd_pr__nfet_01v8[id] * 2 * 28e3
print pin_v out_v m1_sat_v m1c_sat_v m3_sat_v core_ma

* Gain and match
ac dec 20 1meg 10g
let gain = db((v(coutp) - v(coutn)) / (v(inp) - v(inn)))
let zin = (v(inp) - v(inn)) / (-i(vsp))
let s11 = db((zin - 100) / (zin + 100))
meas ac core_gain_db find gain at=500e6
meas ac s11_db max s11 from=99.99e6 to=1.0001e9
.endc
.end
