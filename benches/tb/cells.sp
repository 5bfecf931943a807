* Leaf cells and levels for running a testbench here by hand (make netlist first)
.include ../../build/xschem/hurla_bias.spice
.include ../../build/xschem/hurla_preamp.spice
.include ../../build/xschem/hurla_schmitt.spice
.include ../../build/xschem/hurla_driver.spice
.include ../../build/xschem/hurla_filter.spice
.include ../../build/xschem/hurla_vco_input.spice
.include ../../build/xschem/hurla_ring.spice
.include ../../spice/hurla_asdm_core.spice
.include ../../spice/hurla_asdm.spice
.include ../../spice/hurla_vco.spice
.include ../../spice/hurla.spice
