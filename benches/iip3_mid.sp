* sesvat iip3_mid: two-tone IIP3 at Vc = 0.55 V
.param vc_level=0.55
.include iip3.spice
