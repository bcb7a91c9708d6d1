* sesvat loop_lin: linearity loop opened at OTA_lin's output
.control
set inp_node = xdut.rep_s
set inn_node = xdut.d_ref
.endc
xdut vdd 0 en vc ibias rf_in rf_out drive load mat_out mat_out vti_out vti_out sesvat_loops
.include loop.spice
