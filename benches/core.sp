* sesvat core: attenuation, law and S11 with the gates set from its own replicas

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
frep 0 rep vref_sense {i_rep / iref_tt}
blin g_lin 0 v = {vdd} / 2 * (1 + tanh(1e5 * (v(rep_s) - v(d_ref))))

* CENTRING OFFSETS
xrx d_ref x_sense 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
vx_sense x_sense 0 0
foff g_br 0 vx_sense 1
fsoff g_sh 0 vref_sense {i_soff / iref_tt}

* MATCHING LOOP
fmrep 0 mrep vref_sense {i_m / iref_tt}
fmref 0 mref vref_sense {i_m / iref_tt}
bmat g_mat 0 v = {vdd} / 2 * (1 + tanh(1e5 * (v(mrep) - v(mref))))

* RF PORTS
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
rload rf_out 0 50

* CORE
xcore rf_in rf_out 0 g_lin g_br g_mat g_sh rep mrep mref rep_s rep_g sesvat_core

.nodeset v(g_lin)=1.2 v(g_br)=1.2 v(g_mat)=1.0 v(g_sh)=1.0 v(rep_s)=2.5m v(mrep)=25m v(mref)=25m

.control
set num_threads=1
save v(src) v(rf_in) v(rf_out) v(mref)
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f sparam.txt

* CONTROL SWEEP
* The grid of the sparam testbench, then the law points not on it
foreach level 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 0.19 0.27 0.43 0.51 0.59 0.67 0.83 0.91
  alter vvc dc = $level
  ac lin 296 50meg 3g
  let vc_set = real(frequency) * 0 + $level
  wrdata sparam.txt vc_set v(src) v(rf_in) v(rf_out)
end

* CONTACT SHARE
* The unit resistor carries its end contacts as rcp1 in its r term, so R_ref
* of the matching replica is read through v(mref) with and without them. This
* runs last, because reset discards the control setting.
op
let with_contacts = v(mref)
set with_contacts = $&with_contacts
alterparam rcp1 = 0
reset
op
let contact_share = 1 - v(mref) / $with_contacts
echo "contact_share = $&contact_share"
.endc

.end
