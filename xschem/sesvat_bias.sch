v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=vc}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=irep}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=imrep}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=imref}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=iblin}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=ibmat}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=ibvti}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=isoff}
T {NMOS REFERENCE AND SINKS} -60 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -200 40 0 0 {name=RB W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 10 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -200 70 0 1 {name=l2 lab=nb}
C {devices/lab_pin.sym} -220 40 0 0 {name=l3 lab=vss}
T {16 k: cascode gates 0.15 V
over nb, so the 16 um mirrors
keep 0.2 V} -260 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0C L=0.5 W=36 nf=9 mult=1 ad=5.8 pd=42.9 as=5.8 ps=42.9 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=n0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
T {cascode, wide and short for a
low Vgs} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN0 L=16 W=36 nf=9 mult=1 ad=5.8 pd=42.9 as=5.8 ps=42.9 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=n0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 20 180 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=vss}
T {ibias diode, 9 units of 4/16,
long for match} -60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN1C L=0.5 W=20 nf=5 mult=1 ad=3.48 pd=25.74 as=3.48 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l12 lab=pr}
C {devices/lab_pin.sym} 320 0 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 360 30 0 1 {name=l14 lab=n1}
C {devices/lab_pin.sym} 360 0 0 1 {name=l15 lab=vss}
T {cascode, wide and short for a
low Vgs} 280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 150 0 0 {name=MN1 L=16 W=20 nf=5 mult=1 ad=3.48 pd=25.74 as=3.48 ps=25.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=l16 lab=n1}
C {devices/lab_pin.sym} 320 150 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 360 180 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 360 150 0 1 {name=l19 lab=vss}
T {5/9 of ibias to the I_rep
diode} 280 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MN2C L=0.5 W=40 nf=10 mult=1 ad=5.8 pd=42.9 as=6.96 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l20 lab=pm}
C {devices/lab_pin.sym} 660 0 0 0 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 700 30 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 lab=vss}
T {cascode, wide and short for a
low Vgs} 620 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 150 0 0 {name=MN2 L=16 W=40 nf=10 mult=1 ad=5.8 pd=42.9 as=6.96 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 1 {name=l24 lab=n2}
C {devices/lab_pin.sym} 660 150 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 700 180 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 700 150 0 1 {name=l27 lab=vss}
T {10/9 of ibias to the I_m diode,
doubled to speed up its gate} 620 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MN3C L=0.5 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l28 lab=ibmat}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l29 lab=ibias}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l31 lab=vss}
T {cascode, wide and short for a
low Vgs} 960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 150 0 0 {name=MN3 L=16 W=32 nf=8 mult=1 ad=4.64 pd=34.32 as=5.8 ps=42.9 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l32 lab=n3}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l35 lab=vss}
T {8.9 uA, OTA_mat's bias at
the low end} 960 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MN4C L=0.5 W=36 nf=9 mult=1 ad=5.8 pd=42.9 as=5.8 ps=42.9 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l36 lab=iblin}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l38 lab=n4}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l39 lab=vss}
T {cascode, wide and short for a
low Vgs} 1300 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 150 0 0 {name=MN4 L=16 W=36 nf=9 mult=1 ad=5.8 pd=42.9 as=5.8 ps=42.9 nrd=0.0081 nrs=0.0081 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l40 lab=n4}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l41 lab=nb}
C {devices/lab_pin.sym} 1380 180 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l43 lab=vss}
T {fixed 10 uA of OTA_lin tail} 1300 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN5C L=0.5 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0.0644444 nrs=0.0644444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l44 lab=ibvti}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l45 lab=ibias}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l46 lab=n5}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l47 lab=vss}
T {cascode, wide and short for a
low Vgs} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MN5 L=16 W=4.5 nf=1 mult=1 ad=1.305 pd=9.58 as=1.305 ps=9.58 nrd=0.0644444 nrs=0.0644444 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l48 lab=n5}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l51 lab=vss}
T {1.25 uA, 1.1 units: the V-to-I
needs little speed} 1640 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MN6C L=0.5 W=7.2 nf=2 mult=1 ad=1.044 pd=7.78 as=2.088 ps=15.56 nrd=0.0403 nrs=0.0403 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l52 lab=isoff}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l54 lab=n6}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l55 lab=vss}
T {cascode, wide and short for a
low Vgs} 1980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 150 0 0 {name=MN6 L=16 W=7.2 nf=2 mult=1 ad=1.044 pd=7.78 as=2.088 ps=15.56 nrd=0.0403 nrs=0.0403 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 120 0 1 {name=l56 lab=n6}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l59 lab=vss}
T {2 uA, 1.8 units} 1980 195 0 0 0.2 0.2 {}
T {PMOS MIRRORS} -60 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MP1 L=4 W=25 nf=5 mult=1 ad=4.35 pd=31.74 as=4.35 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l61 lab=pr}
C {devices/lab_pin.sym} 20 450 0 1 {name=l62 lab=p1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l63 lab=vdd}
T {I_rep diode, 5 units of 1.11
uA, L = 4 for match} -60 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 570 0 0 {name=MP1C L=0.15 W=25 nf=5 mult=1 ad=4.35 pd=31.74 as=4.35 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 1 {name=l64 lab=p1}
C {devices/lab_pin.sym} -20 570 0 0 {name=l65 lab=pr}
C {devices/lab_pin.sym} 20 600 0 1 {name=l66 lab=pr}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} -60 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 420 0 0 {name=MP2 L=4 W=250 nf=50 mult=1 ad=36.25 pd=264.5 as=37.7 ps=275.08 nrd=0.00116 nrs=0.00116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 390 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 320 420 0 0 {name=l69 lab=pr}
C {devices/lab_pin.sym} 360 450 0 1 {name=l70 lab=p2}
C {devices/lab_pin.sym} 360 420 0 1 {name=l71 lab=vdd}
T {I_rep = 50/9 ibias, 50 units} 280 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 570 0 0 {name=MP2C L=0.15 W=250 nf=50 mult=1 ad=36.25 pd=264.5 as=37.7 ps=275.08 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 540 0 1 {name=l72 lab=p2}
C {devices/lab_pin.sym} 320 570 0 0 {name=l73 lab=pr}
C {devices/lab_pin.sym} 360 600 0 1 {name=l74 lab=irep}
C {devices/lab_pin.sym} 360 570 0 1 {name=l75 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 280 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 420 0 0 {name=MP3 L=4 W=40 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 390 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 660 420 0 0 {name=l77 lab=pm}
C {devices/lab_pin.sym} 700 450 0 1 {name=l78 lab=p3}
C {devices/lab_pin.sym} 700 420 0 1 {name=l79 lab=vdd}
T {I_m diode, 8 units of 1.39 uA} 620 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 570 0 0 {name=MP3C L=0.15 W=40 nf=8 mult=1 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 540 0 1 {name=l80 lab=p3}
C {devices/lab_pin.sym} 660 570 0 0 {name=l81 lab=pm}
C {devices/lab_pin.sym} 700 600 0 1 {name=l82 lab=pm}
C {devices/lab_pin.sym} 700 570 0 1 {name=l83 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 620 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 420 0 0 {name=MP4 L=4 W=225 nf=45 mult=1 ad=33.35 pd=243.34 as=33.35 ps=243.34 nrd=0.00128889 nrs=0.00128889 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l85 lab=pm}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l86 lab=p4}
C {devices/lab_pin.sym} 1040 420 0 1 {name=l87 lab=vdd}
T {I_m to mrep, 45 units: 0.2%
sigma against MP5} 960 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 570 0 0 {name=MP4C L=0.15 W=225 nf=45 mult=1 ad=33.35 pd=243.34 as=33.35 ps=243.34 nrd=0.0013 nrs=0.0013 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l88 lab=p4}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l89 lab=pm}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l90 lab=imrep}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l91 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 960 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 420 0 0 {name=MP5 L=4 W=225 nf=45 mult=1 ad=33.35 pd=243.34 as=33.35 ps=243.34 nrd=0.00128889 nrs=0.00128889 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 390 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l93 lab=pm}
C {devices/lab_pin.sym} 1380 450 0 1 {name=l94 lab=p5}
C {devices/lab_pin.sym} 1380 420 0 1 {name=l95 lab=vdd}
T {I_m to mref, 45 units} 1300 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 570 0 0 {name=MP5C L=0.15 W=225 nf=45 mult=1 ad=33.35 pd=243.34 as=33.35 ps=243.34 nrd=0.0013 nrs=0.0013 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 540 0 1 {name=l96 lab=p5}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l97 lab=pm}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l98 lab=imref}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l99 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 1300 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MP6 L=4 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 390 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l101 lab=pr}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l102 lab=p6}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l103 lab=vdd}
T {1.11 uA into RF} 1640 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 570 0 0 {name=MP6C L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l104 lab=p6}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l105 lab=pr}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l106 lab=vf}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l107 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 1640 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 420 0 0 {name=MP10 L=4 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 390 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l109 lab=pr}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l110 lab=p10}
C {devices/lab_pin.sym} 2060 420 0 1 {name=l111 lab=vdd}
T {fixed 2.22 uA into z} 1980 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 570 0 0 {name=MP10C L=0.15 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 540 0 1 {name=l112 lab=p10}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l113 lab=pr}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l114 lab=z}
C {devices/lab_pin.sym} 2060 570 0 1 {name=l115 lab=vdd}
T {cascode on the mirror gate:
short L gives 0.3 V less Vsg} 1980 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 420 0 0 {name=MP7 L=4 W=10 nf=2 mult=1 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 390 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 2360 420 0 0 {name=l117 lab=pr}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l118 lab=ptail}
C {devices/lab_pin.sym} 2400 420 0 1 {name=l119 lab=vdd}
T {pair tail 2.22 uA, no cascode
for headroom} 2320 465 0 0 0.2 0.2 {}
T {TAIL SCHEDULES} -60 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=RF W=0.35 L=297 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l120 lab=vf}
C {devices/lab_pin.sym} 0 870 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l122 lab=vss}
T {300 k: 0.32 V fixed level,
below the pair headroom limit
at ss_cold} -60 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 840 0 0 {name=MP8 L=1 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l123 lab=ptail}
C {devices/lab_pin.sym} 320 840 0 0 {name=l124 lab=vc}
C {devices/lab_pin.sym} 360 870 0 1 {name=l125 lab=z}
C {devices/lab_pin.sym} 360 840 0 1 {name=l126 lab=ptail}
T {vc side, weak inversion} 280 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 840 0 0 {name=MP9 L=1 W=20 nf=2 mult=1 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l127 lab=ptail}
C {devices/lab_pin.sym} 660 840 0 0 {name=l128 lab=vf}
C {devices/lab_pin.sym} 700 870 0 1 {name=l129 lab=y}
C {devices/lab_pin.sym} 700 840 0 1 {name=l130 lab=ptail}
T {fixed side, its current rises
with vc into y} 620 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 840 0 0 {name=MN7 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l131 lab=z}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l132 lab=vc}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l133 lab=ns}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l134 lab=vss}
T {subtracts from z above about
0.6 V} 960 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 990 0 0 {name=RS W=0.35 L=126 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 960 0 1 {name=l135 lab=ns}
C {devices/lab_pin.sym} 1040 1020 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l137 lab=vss}
T {126 k: takes out the fixed 2.2
uA of z by Vc = 1 V} 980 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=MNZ L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l138 lab=z}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l139 lab=z}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l141 lab=vss}
T {scheduled current diode, short:
the OTA_lin pair dumps charge into
d_ref until the schedule settles} 1300 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 0 0 {name=MN8 L=2 W=9 nf=2 mult=1 ad=1.305 pd=9.58 as=2.61 ps=19.16 nrd=0.0322222 nrs=0.0322222 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l142 lab=iblin}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l143 lab=z}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l145 lab=vss}
T {x4.5 into iblin: 30 uA at
Vc = 0.1 V for the step down} 1640 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 840 0 0 {name=MNY L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 810 0 1 {name=l300 lab=y}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l301 lab=y}
C {devices/lab_pin.sym} 2060 870 0 1 {name=l302 lab=vss}
C {devices/lab_pin.sym} 2060 840 0 1 {name=l303 lab=vss}
T {diode for the rising part,
same unit as MNZ} 1980 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 840 0 0 {name=MNYO L=2 W=6 nf=3 mult=1 ad=1.16 pd=9.16 as=1.16 ps=9.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l304 lab=ibmat}
C {devices/lab_pin.sym} 2360 840 0 0 {name=l305 lab=y}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 2400 840 0 1 {name=l307 lab=vss}
T {x3 into ibmat: OTA_mat rises from
8.9 uA to 15.5 uA by Vc = 0.45 V} 2320 885 0 0 0.2 0.2 {}
T {ENABLE} -60 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1220 0 0 {name=MNE0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l146 lab=nb}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l147 lab=enb}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l149 lab=vss}
T {cuts the NMOS mirrors, L = 0.5
for low leakage} -60 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1220 0 0 {name=MNE1 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1190 0 1 {name=l150 lab=z}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l151 lab=enb}
C {devices/lab_pin.sym} 360 1250 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 360 1220 0 1 {name=l153 lab=vss}
T {cuts the scheduled part} 280 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1220 0 0 {name=MNE2 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1190 0 1 {name=l312 lab=y}
C {devices/lab_pin.sym} 1340 1220 0 0 {name=l313 lab=enb}
C {devices/lab_pin.sym} 1380 1250 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 1380 1220 0 1 {name=l315 lab=vss}
T {cuts the rising part} 1300 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1220 0 0 {name=MPE0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1190 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 660 1220 0 0 {name=l155 lab=en}
C {devices/lab_pin.sym} 700 1250 0 1 {name=l156 lab=pr}
C {devices/lab_pin.sym} 700 1220 0 1 {name=l157 lab=vdd}
T {cuts the I_rep mirror} 620 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1220 0 0 {name=MPE1 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1190 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 1000 1220 0 0 {name=l159 lab=en}
C {devices/lab_pin.sym} 1040 1250 0 1 {name=l160 lab=pm}
C {devices/lab_pin.sym} 1040 1220 0 1 {name=l161 lab=vdd}
T {cuts the I_m mirror} 960 1265 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 1330 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1460 0 0 {name=cwire_irep m=1 value=10f}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l162 lab=irep}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l163 lab=vss}
T {half the run to the core} -60 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 1460 0 0 {name=cwire_imrep m=1 value=10f}
C {devices/lab_pin.sym} 240 1430 0 1 {name=l164 lab=imrep}
C {devices/lab_pin.sym} 240 1490 0 1 {name=l165 lab=vss}
T {half the run to the core} 180 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1460 0 0 {name=cwire_imref m=1 value=10f}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l166 lab=imref}
C {devices/lab_pin.sym} 480 1490 0 1 {name=l167 lab=vss}
T {half the run to the core} 420 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1460 0 0 {name=cwire_iblin m=1 value=10f}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l168 lab=iblin}
C {devices/lab_pin.sym} 720 1490 0 1 {name=l169 lab=vss}
T {run to OTA_lin} 660 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 1460 0 0 {name=cwire_ibmat m=1 value=10f}
C {devices/lab_pin.sym} 960 1430 0 1 {name=l170 lab=ibmat}
C {devices/lab_pin.sym} 960 1490 0 1 {name=l171 lab=vss}
T {run to OTA_mat} 900 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1460 0 0 {name=cwire_ibvti m=1 value=10f}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l172 lab=ibvti}
C {devices/lab_pin.sym} 1200 1490 0 1 {name=l173 lab=vss}
T {run to the V-to-I OTA} 1140 1505 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 1460 0 0 {name=cwire_isoff m=1 value=10f}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l174 lab=isoff}
C {devices/lab_pin.sym} 1440 1490 0 1 {name=l175 lab=vss}
T {half the run to the core} 1380 1505 0 0 0.2 0.2 {}
