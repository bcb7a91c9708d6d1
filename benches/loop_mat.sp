* sesvat loop_mat: matching loop opened at OTA_mat's output
.control
set inp_node = xdut.mrep
set inn_node = xdut.mref
.endc
xdut vdd 0 en vc ibias rf_in rf_out lin_out lin_out drive load vti_out vti_out sesvat_loops
.include loop.spice
