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
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MB L=1 W=64 nf=4 mult=1 ad=9.28 pd=65.16 as=13.92 ps=97.74 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l11 lab=ib}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
T {diode on ib, 16 um unit for low Vdsat} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M5 L=1 W=192 nf=12 mult=1 ad=27.84 pd=195.5 as=32.48 ps=228.1 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l16 lab=vdd}
T {tail = 3 x ib for gm against pair capacitance} 560 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M1 L=1.75 W=336 nf=32 mult=1 ad=48.72 pd=345.3 as=51.77 ps=366.9 nrd=0.000863 nrs=0.000863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l20 lab=vdd}
T {588 um2 for 0.34 mV, the most the rep pole allows} 980 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -300 0 0 {name=M2 L=1.75 W=336 nf=32 mult=1 ad=48.72 pd=345.3 as=51.77 ps=366.9 nrd=0.000863 nrs=0.000863 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 1480 -300 0 1 {name=l24 lab=vdd}
T {588 um2 for 0.34 mV, the most the rep pole allows} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -300 0 0 {name=M3 L=3.75 W=20 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l25 lab=d1}
C {devices/lab_pin.sym} 1860 -300 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1900 -300 0 1 {name=l28 lab=vss}
T {75 um2, strong inversion: 0.25 mV at the input} 1820 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 30 0 0 {name=M4 L=3.75 W=20 nf=4 mult=1 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 180 30 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 220 60 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l32 lab=vss}
T {75 um2, strong inversion: 0.25 mV at the input} 140 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 30 0 0 {name=M6 L=0.75 W=10.5 nf=4 mult=1 ad=1.523 pd=11.66 as=2.284 ps=17.49 nrd=0.02762 nrs=0.02762 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 640 60 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 640 30 0 1 {name=l36 lab=vss}
T {narrow on purpose: input error
-60 to -125 uV at Vc = 0.1 V} 560 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 30 0 0 {name=M7 L=1 W=192 nf=12 mult=1 ad=27.84 pd=195.5 as=32.48 ps=228.1 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l40 lab=vdd}
T {3 x ib, wide for 1.5 V out at 1.7 V} 980 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 30 0 0 {name=RZ W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l41 lab=x}
C {devices/lab_pin.sym} 1460 60 0 1 {name=l42 lab=z}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l43 lab=vss}
T {4.5 k, under 1/(0.45 gm1)} 1400 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 30 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l44 lab=z}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l45 lab=out}
T {0.97 pF, 12 dB gain margin at Vc = 1.0 V} 1820 75 0 0 0.2 0.2 {}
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
C {devices/capa.sym} 200 690 0 0 {name=cwire_out m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 660 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 200 720 0 1 {name=l61 lab=vss}
T {wire and CC bottom plate} 140 735 0 0 0.2 0.2 {}
