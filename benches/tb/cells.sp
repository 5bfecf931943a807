* Leaf cells and levels for running a testbench here by hand (make netlist lvs first)
.include ../../build/xschem/hurla_bias.spice
.include ../../build/xschem/hurla_filter.spice
.include ../../build/xschem/hurla_vco_input.spice
.include ../../build/xschem/hurla_ring.spice
.include ../../build/lvs/hurla_asdm_core.spice
.include ../../spice/hurla_asdm.spice
.include ../../spice/hurla_vco.spice
.include ../../spice/hurla.spice
