v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vc}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=en_i}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=en_b}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=d_ref}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vx}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=g_vti}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=g_br}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=g_sh}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=d_gnd}
T {ENABLE BUFFERS} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage, small load on en} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {pull-down, half the pull-up} -60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPI2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 360 30 0 1 {name=l11 lab=en_i}
C {devices/lab_pin.sym} 360 0 0 1 {name=l12 lab=vdd}
T {drives the switches of OTAs
and bias} 280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 150 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=l13 lab=en_i}
C {devices/lab_pin.sym} 320 150 0 0 {name=l14 lab=en_n}
C {devices/lab_pin.sym} 360 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 360 150 0 1 {name=l16 lab=vss}
T {pull-down, half the pull-up} 280 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPI3 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 lab=en_i}
C {devices/lab_pin.sym} 700 30 0 1 {name=l19 lab=en_b}
C {devices/lab_pin.sym} 700 0 0 1 {name=l20 lab=vdd}
T {drives the switches of OTAs
and bias} 620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 150 0 0 {name=MNI3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 1 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 660 150 0 0 {name=l22 lab=en_i}
C {devices/lab_pin.sym} 700 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 700 150 0 1 {name=l24 lab=vss}
T {pull-down, half the pull-up} 620 195 0 0 0.2 0.2 {}
T {VC DIVIDER, 39 UNITS OVER 1} -60 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=RD1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 390 0 1 {name=l25 lab=vc}
C {devices/lab_pin.sym} 0 450 0 1 {name=l26 lab=dv1}
C {devices/lab_pin.sym} -20 420 0 0 {name=l27 lab=vss}
T {10 k unit, 1.41 wide for match} -60 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 420 0 0 {name=RD2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 390 0 1 {name=l28 lab=dv1}
C {devices/lab_pin.sym} 240 450 0 1 {name=l29 lab=dv2}
C {devices/lab_pin.sym} 220 420 0 0 {name=l30 lab=vss}
T {unit} 180 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 420 0 0 {name=RD3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 390 0 1 {name=l31 lab=dv2}
C {devices/lab_pin.sym} 480 450 0 1 {name=l32 lab=dv3}
C {devices/lab_pin.sym} 460 420 0 0 {name=l33 lab=vss}
T {unit} 420 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 420 0 0 {name=RD4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 390 0 1 {name=l34 lab=dv3}
C {devices/lab_pin.sym} 720 450 0 1 {name=l35 lab=dv4}
C {devices/lab_pin.sym} 700 420 0 0 {name=l36 lab=vss}
T {unit} 660 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 420 0 0 {name=RD5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 390 0 1 {name=l37 lab=dv4}
C {devices/lab_pin.sym} 960 450 0 1 {name=l38 lab=dv5}
C {devices/lab_pin.sym} 940 420 0 0 {name=l39 lab=vss}
T {unit} 900 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=RD6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l40 lab=dv5}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l41 lab=dv6}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l42 lab=vss}
T {unit} 1140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=RD7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l43 lab=dv6}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l44 lab=dv7}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l45 lab=vss}
T {unit} 1380 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 420 0 0 {name=RD8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l46 lab=dv7}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l47 lab=dv8}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l48 lab=vss}
T {unit} 1620 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 420 0 0 {name=RD9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l49 lab=dv8}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l50 lab=dv9}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l51 lab=vss}
T {unit} 1860 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 420 0 0 {name=RD10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 390 0 1 {name=l52 lab=dv9}
C {devices/lab_pin.sym} 2160 450 0 1 {name=l53 lab=dv10}
C {devices/lab_pin.sym} 2140 420 0 0 {name=l54 lab=vss}
T {unit} 2100 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 580 0 0 {name=RD11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 1 {name=l55 lab=dv10}
C {devices/lab_pin.sym} 0 610 0 1 {name=l56 lab=dv11}
C {devices/lab_pin.sym} -20 580 0 0 {name=l57 lab=vss}
T {unit} -60 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 580 0 0 {name=RD12 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 550 0 1 {name=l58 lab=dv11}
C {devices/lab_pin.sym} 240 610 0 1 {name=l59 lab=dv12}
C {devices/lab_pin.sym} 220 580 0 0 {name=l60 lab=vss}
T {unit} 180 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 580 0 0 {name=RD13 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 550 0 1 {name=l61 lab=dv12}
C {devices/lab_pin.sym} 480 610 0 1 {name=l62 lab=dv13}
C {devices/lab_pin.sym} 460 580 0 0 {name=l63 lab=vss}
T {unit} 420 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 580 0 0 {name=RD14 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 550 0 1 {name=l64 lab=dv13}
C {devices/lab_pin.sym} 720 610 0 1 {name=l65 lab=dv14}
C {devices/lab_pin.sym} 700 580 0 0 {name=l66 lab=vss}
T {unit} 660 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 580 0 0 {name=RD15 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 550 0 1 {name=l67 lab=dv14}
C {devices/lab_pin.sym} 960 610 0 1 {name=l68 lab=dv15}
C {devices/lab_pin.sym} 940 580 0 0 {name=l69 lab=vss}
T {unit} 900 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 580 0 0 {name=RD16 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l70 lab=dv15}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l71 lab=dv16}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l72 lab=vss}
T {unit} 1140 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 580 0 0 {name=RD17 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l73 lab=dv16}
C {devices/lab_pin.sym} 1440 610 0 1 {name=l74 lab=dv17}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l75 lab=vss}
T {unit} 1380 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 580 0 0 {name=RD18 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l76 lab=dv17}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l77 lab=dv18}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l78 lab=vss}
T {unit} 1620 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 580 0 0 {name=RD19 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l79 lab=dv18}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l80 lab=dv19}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l81 lab=vss}
T {unit} 1860 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 580 0 0 {name=RD20 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 550 0 1 {name=l82 lab=dv19}
C {devices/lab_pin.sym} 2160 610 0 1 {name=l83 lab=dv20}
C {devices/lab_pin.sym} 2140 580 0 0 {name=l84 lab=vss}
T {unit} 2100 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 740 0 0 {name=RD21 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 710 0 1 {name=l85 lab=dv20}
C {devices/lab_pin.sym} 0 770 0 1 {name=l86 lab=dv21}
C {devices/lab_pin.sym} -20 740 0 0 {name=l87 lab=vss}
T {unit} -60 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 740 0 0 {name=RD22 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 710 0 1 {name=l88 lab=dv21}
C {devices/lab_pin.sym} 240 770 0 1 {name=l89 lab=dv22}
C {devices/lab_pin.sym} 220 740 0 0 {name=l90 lab=vss}
T {unit} 180 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 740 0 0 {name=RD23 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 710 0 1 {name=l91 lab=dv22}
C {devices/lab_pin.sym} 480 770 0 1 {name=l92 lab=dv23}
C {devices/lab_pin.sym} 460 740 0 0 {name=l93 lab=vss}
T {unit} 420 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 740 0 0 {name=RD24 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 710 0 1 {name=l94 lab=dv23}
C {devices/lab_pin.sym} 720 770 0 1 {name=l95 lab=dv24}
C {devices/lab_pin.sym} 700 740 0 0 {name=l96 lab=vss}
T {unit} 660 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 740 0 0 {name=RD25 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 710 0 1 {name=l97 lab=dv24}
C {devices/lab_pin.sym} 960 770 0 1 {name=l98 lab=dv25}
C {devices/lab_pin.sym} 940 740 0 0 {name=l99 lab=vss}
T {unit} 900 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 740 0 0 {name=RD26 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 710 0 1 {name=l100 lab=dv25}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l101 lab=dv26}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l102 lab=vss}
T {unit} 1140 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 740 0 0 {name=RD27 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 710 0 1 {name=l103 lab=dv26}
C {devices/lab_pin.sym} 1440 770 0 1 {name=l104 lab=dv27}
C {devices/lab_pin.sym} 1420 740 0 0 {name=l105 lab=vss}
T {unit} 1380 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 740 0 0 {name=RD28 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 710 0 1 {name=l106 lab=dv27}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l107 lab=dv28}
C {devices/lab_pin.sym} 1660 740 0 0 {name=l108 lab=vss}
T {unit} 1620 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 740 0 0 {name=RD29 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l109 lab=dv28}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l110 lab=dv29}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l111 lab=vss}
T {unit} 1860 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 740 0 0 {name=RD30 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 710 0 1 {name=l112 lab=dv29}
C {devices/lab_pin.sym} 2160 770 0 1 {name=l113 lab=dv30}
C {devices/lab_pin.sym} 2140 740 0 0 {name=l114 lab=vss}
T {unit} 2100 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RD31 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l115 lab=dv30}
C {devices/lab_pin.sym} 0 930 0 1 {name=l116 lab=dv31}
C {devices/lab_pin.sym} -20 900 0 0 {name=l117 lab=vss}
T {unit} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 900 0 0 {name=RD32 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 870 0 1 {name=l118 lab=dv31}
C {devices/lab_pin.sym} 240 930 0 1 {name=l119 lab=dv32}
C {devices/lab_pin.sym} 220 900 0 0 {name=l120 lab=vss}
T {unit} 180 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 900 0 0 {name=RD33 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 870 0 1 {name=l121 lab=dv32}
C {devices/lab_pin.sym} 480 930 0 1 {name=l122 lab=dv33}
C {devices/lab_pin.sym} 460 900 0 0 {name=l123 lab=vss}
T {unit} 420 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 900 0 0 {name=RD34 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 870 0 1 {name=l124 lab=dv33}
C {devices/lab_pin.sym} 720 930 0 1 {name=l125 lab=dv34}
C {devices/lab_pin.sym} 700 900 0 0 {name=l126 lab=vss}
T {unit} 660 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 900 0 0 {name=RD35 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 870 0 1 {name=l127 lab=dv34}
C {devices/lab_pin.sym} 960 930 0 1 {name=l128 lab=dv35}
C {devices/lab_pin.sym} 940 900 0 0 {name=l129 lab=vss}
T {unit} 900 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RD36 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l130 lab=dv35}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l131 lab=dv36}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l132 lab=vss}
T {unit} 1140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 900 0 0 {name=RD37 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 870 0 1 {name=l133 lab=dv36}
C {devices/lab_pin.sym} 1440 930 0 1 {name=l134 lab=dv37}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l135 lab=vss}
T {unit} 1380 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 900 0 0 {name=RD38 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l136 lab=dv37}
C {devices/lab_pin.sym} 1680 930 0 1 {name=l137 lab=dv38}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l138 lab=vss}
T {unit} 1620 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 900 0 0 {name=RD39 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l139 lab=dv38}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l140 lab=d_ref}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l141 lab=vss}
T {unit} 1860 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 900 0 0 {name=RD40 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 870 0 1 {name=l142 lab=d_ref}
C {devices/lab_pin.sym} 2160 930 0 1 {name=l143 lab=d_gnd}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l144 lab=vss}
T {bottom unit, same as the 39
above; d_gnd is the replica's
source sense, not vss} 2100 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=C_dref model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l200 lab=d_ref}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l201 lab=vss}
T {2 pF: holds the OTA_lin inn
gate still above a few MHz,
20 ns with the divider} 2340 945 0 0 0.2 0.2 {}
T {V-TO-I OUTPUT} -60 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M_vti L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=g_br}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=g_vti}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=vx}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
T {0.42/4, strong inversion: low
gm R_x keeps the loop gain
down, small gate on g_vti} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C_ff model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l149 lab=g_vti}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l150 lab=vx}
T {0.2 pF: feed-forward past the
pole of R_x with the OTA input
at vx} 740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R_x W=1.41 L=85.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l151 lab=vx}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l153 lab=vss}
T {20 k, same width as R_off} 340 1245 0 0 0.2 0.2 {}
T {MUTE CLAMPS} -60 1360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MC_br L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l154 lab=g_br}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l155 lab=en_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l157 lab=vss}
T {bridge gate to vss; L = 0.5
for low leakage when off} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1500 0 0 {name=MC_vti L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l158 lab=g_vti}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l159 lab=en_b}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l160 lab=vss}
C {devices/lab_pin.sym} 340 1500 0 1 {name=l161 lab=vss}
T {V-to-I gate to vss} 260 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1500 0 0 {name=MC_sh L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l163 lab=en_i}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l164 lab=g_sh}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l165 lab=vdd}
T {shunt gate to vdd} 580 1545 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 1660 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1800 0 0 {name=cwire_en_i m=1 value=20f}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l166 lab=en_i}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l167 lab=vss}
T {runs to both OTAs and the bias
cell} -60 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1800 0 0 {name=cwire_en_b m=1 value=20f}
C {devices/lab_pin.sym} 240 1770 0 1 {name=l168 lab=en_b}
C {devices/lab_pin.sym} 240 1830 0 1 {name=l169 lab=vss}
T {runs to both OTAs and the bias
cell} 180 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1800 0 0 {name=cwire_d_ref m=1 value=10f}
C {devices/lab_pin.sym} 480 1770 0 1 {name=l170 lab=d_ref}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l171 lab=vss}
T {to both OTA inputs} 420 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1800 0 0 {name=cwire_vx m=1 value=5f}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l172 lab=vx}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l173 lab=vss}
T {local} 660 1845 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1800 0 0 {name=cwire_g_vti m=1 value=5f}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l174 lab=g_vti}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l175 lab=vss}
T {local} 900 1845 0 0 0.2 0.2 {}
