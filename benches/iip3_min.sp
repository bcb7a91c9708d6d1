* sesvat iip3_min: two-tone IIP3 at Vc = 0.1 V
.param vc_level=0.1
.include iip3.spice
