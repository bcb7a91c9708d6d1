* sesvat top level

.subckt sesvat vdd vss en vc ibias rf_in rf_out
xloops vdd vss en vc ibias rf_in rf_out g_lin g_lin g_mat g_mat g_vti g_vti sesvat_loops
.ends sesvat

* Every amplifier output is a pair of ports here (driver side, load side),
* so that the stability testbenches can open one loop with the others closed.
.subckt sesvat_loops vdd vss en vc ibias rf_in rf_out lin_out g_lin mat_out g_mat vti_out g_vti

* CONTROL AND BIAS
xctrl vdd vss en vc en_i en_b d_ref vx g_vti g_br g_sh rep_g sesvat_ctrl
xbias vdd vss en_i en_b ibias vc rep mrep mref ib_lin ib_mat ib_vti g_sh sesvat_bias

* LOOP AMPLIFIERS
xlin vdd vss en_i en_b ib_lin rep_s d_ref lin_out sesvat_ota_lin
xmat vdd vss en_i en_b ib_mat mrep mref mat_out sesvat_ota_mat
* The V-to-I reuses the linearity OTA at a small bias. Its follower into R_x
* makes a pole at vx, which a 0.2 pF capacitor in sesvat_ctrl bypasses.
xvti vdd vss en_i en_b ib_vti d_ref vx vti_out sesvat_ota_lin

* RF PATH AND REPLICAS
* I_rep is forced at rep and returns to vss. OTA_lin reads the replica at
* rep_s, and the divider under d_ref returns through rep_g, the replica's
* source sense.
xcore rf_in rf_out vss g_lin g_br g_mat g_sh rep mrep mref rep_s rep_g sesvat_core

.ends sesvat_loops
