* sesvat core: gates set from the core's own replicas by ideal amplifiers
* The deck sets loop_gain and instantiates the core on these nets.

* REFERENCE
* The currents follow the sheet of a res_generic_po as ibias does, scaled so
* that they take their nominal values at tt, 27 C. iref_tt is the current of
* this resistor there.
vref ref_top 0 1.2
xrref ref_top ref_sense sky130_fd_pr__res_generic_po w=2 l=4979
vref_sense ref_sense 0 0
.param iref_tt = 9.7205u
.param i_rep = 55.556u  $ N x I_rep = 25 mV / 225 ohm, N = 2
.param i_m = 62.5u      $ 25 mV on 8 x 50 ohm
.param i_soff = 2u

* CONTROL
* d_ref is referred to the replica's source sense, and the divider's
* current returns through it, as in sesvat_ctrl.
vvc vc 0 dc 0.1
bdiv 0 rep_g i = v(vc) / 400k
edref d_ref rep_g vc rep_g 0.025

* LINEARITY LOOP
* The amplifiers swing from 0 to the supply, as the OTAs do. An unbounded
* source also finds false operating points at very high gate voltage.
frep 0 rep_f vref_sense {i_rep / iref_tt}
vrep_meter rep_f rep 0
blin g_lin 0 v = {vdd} / 2 * (1 + tanh({loop_gain} * (v(rep_s) - v(d_ref))))

* CENTRING OFFSETS
xrx d_ref x_sense 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
vx_sense x_sense 0 0
foff g_br 0 vx_sense 1
fsoff g_sh 0 vref_sense {i_soff / iref_tt}

* MATCHING LOOP
fmrep 0 mrep_f vref_sense {i_m / iref_tt}
vmrep_meter mrep_f mrep 0
fmref 0 mref vref_sense {i_m / iref_tt}
bmat g_mat 0 v = {vdd} / 2 * (1 + tanh({loop_gain} * (v(mrep) - v(mref))))
