v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -200 -160 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 -120 0 0 {name=p8 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MB L=1 W=32 nf=2 mult=1 ad=4.64 pd=32.58 as=9.28 ps=65.16 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l11 lab=ib}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
T {diode on ib, unit of the PMOS copies} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M5 L=1 W=192 nf=12 mult=1 ad=27.84 pd=195.5 as=32.48 ps=228.1 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l16 lab=vdd}
T {tail = 6 x ib for 250 MHz} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M1 L=1.5 W=1000 nf=80 mult=1 ad=145 pd=1023 as=148.6 ps=1049 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vdd}
T {1500 um2 for 0.21 mV, weak inversion} 980 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=M2 L=1.5 W=1000 nf=80 mult=1 ad=145 pd=1023 as=148.6 ps=1049 nrd=0.00029 nrs=0.00029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l24 lab=vdd}
T {1500 um2 for 0.21 mV, weak inversion} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -300 0 0 {name=M3 L=8 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l25 lab=d1}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l28 lab=vss}
T {256 um2, strong inversion} 1820 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=M4 L=8 W=32 nf=4 mult=1 ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 180 30 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 220 60 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l32 lab=vss}
T {256 um2, strong inversion} 140 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 30 0 0 {name=M6 L=2 W=12.5 nf=2 mult=1 ad=1.812 pd=13.08 as=3.625 ps=26.16 nrd=0.0232 nrs=0.0232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 640 60 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 640 30 0 1 {name=l36 lab=vss}
T {Vgs equal to M3 at every corner} 560 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 30 0 0 {name=M7 L=1 W=128 nf=8 mult=1 ad=18.56 pd=130.3 as=23.2 ps=162.9 nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l40 lab=vdd}
T {4 x ib, wide for 1.5 V out at 1.7 V} 980 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 30 0 0 {name=RZ W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l42 lab=z}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l43 lab=vss}
T {15 k, lead zero near the second pole} 1400 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 30 0 0 {name=CC model=cap_mim_m3_1 W=19.2 L=19.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l44 lab=z}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l45 lab=out}
T {0.75 pF, 55 degrees at Vc = 0.1 V, ff cold} 1820 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MSB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l47 lab=en}
C {devices/lab_pin.sym} 220 390 0 1 {name=l48 lab=ib}
C {devices/lab_pin.sym} 220 360 0 1 {name=l49 lab=vdd}
T {off: bias line to vdd} 140 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MSX L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 330 0 1 {name=l50 lab=x}
C {devices/lab_pin.sym} 600 360 0 0 {name=l51 lab=enb}
C {devices/lab_pin.sym} 640 390 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 640 360 0 1 {name=l53 lab=vss}
T {off: M6 gate to vss} 560 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 360 0 0 {name=cwire_x m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l54 lab=x}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l55 lab=vss}
T {wire estimate} 980 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 1460 360 0 0 {name=cwire_d1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l56 lab=d1}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l57 lab=vss}
T {wire estimate} 1400 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 1880 360 0 0 {name=cwire_tail m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 330 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 1880 390 0 1 {name=l59 lab=vss}
T {wire estimate} 1820 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 690 0 0 {name=cwire_out m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 660 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 200 720 0 1 {name=l61 lab=vss}
T {wire and CC bottom plate} 140 735 0 0 0.2 0.2 {}
