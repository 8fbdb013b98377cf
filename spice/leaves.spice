* ==============================================================================
* leaves.spice    leaf netlists, written from xschem by make netlists
* ==============================================================================

.include ../build/netlist/sample_switch.spice
.include ../build/netlist/mdac_caps.spice
.include ../build/netlist/csamp.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/dac_switches.spice
.include ../build/netlist/vcmi_gen.spice
.include ../build/netlist/phase_gen.spice
