* sesvat loop_vti: V-to-I loop opened at its amplifier's output
.control
set inp_node = xdut.d_ref
set inn_node = xdut.vx
.endc
xdut vdd 0 en vc ibias rf_in rf_out lin_out lin_out mat_out mat_out drive load sesvat_loops
.include loop.spice
