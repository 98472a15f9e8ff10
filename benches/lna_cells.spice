* LNA netlist for the testbenches
.include ../circuits/lna_core.spice
.include ../circuits/cgm_bias.spice
.include ../circuits/gate_replica.spice
.include ../circuits/sf_buffer.spice
.include ../circuits/lna_top.spice
