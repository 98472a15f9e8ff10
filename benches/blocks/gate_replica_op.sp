* gate_replica operating point
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice
.include ../../circuits/gate_replica.spice

* Supply, bias and replica
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cgm_bias
xreplica vg1 vcas vbn vbp vdd 0 gate_replica

* Gate loads: the two M1 gates through their bias resistors and the cascode gates
xloadg vss_g vg1 vss_g 0 sky130_fd_pr__nfet_01v8 w=224 l=0.16 nf=28 ad=32.48 as=37.12 pd=232.12 ps=265.28
vssg vss_g 0 0
xloadc vss_c vcas vss_c 0 sky130_fd_pr__nfet_01v8 w=160 l=0.16 nf=20 ad=23.2 as=27.84 pd=165.8 ps=199
vssc vss_c 0 0

.control
set num_threads=1
echo "gate_replica_op: solving the operating point"
op

* Levels the replica sets
let vg1_v = v(vg1)
let vcas_v = v(vcas)
let pin_target_v = v(xreplica.nx1)
let drop_v = v(vdd) - v(vcas)
let replica_ua = 2 * @m.xreplica.xmr1a.msky130_fd_pr__nfet_01v8[id] * 1e6
let source_sat_v = abs(@m.xreplica.xmp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica.xmp1a.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_sink_sat_v = @m.xreplica.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_ua = @m.xreplica.xmcas.msky130_fd_pr__nfet_01v8[id] * 1e6
* The threshold sink: its gate level and the current of its 32 fingers
let sink_gate_v = v(xreplica.gs)
let sink_ua = 32 * @m.xreplica.xxs0.msky130_fd_pr__nfet_01v8[id] * 1e6
print vg1_v vcas_v pin_target_v drop_v replica_ua cascode_ua source_sat_v cascode_sink_sat_v sink_gate_v sink_ua
.endc
.end
