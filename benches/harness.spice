* sesvat testbench harness
.include fixture.spice
xdut vdd 0 en vc ibias rf_in rf_out sesvat
.include ../netlist/sesvat.spice
