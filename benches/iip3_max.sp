* sesvat iip3_max: two-tone IIP3 at Vc = 1.0 V
.param vc_level=1.0
.include iip3.spice
