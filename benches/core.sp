* sesvat core: attenuation, law and S11 with the gates set from its own replicas

.param loop_gain = 1e5
.include core_loops.spice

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
