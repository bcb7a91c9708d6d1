v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -200 -370 0 0 {name=p2 lab=rf_out}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 -310 0 0 {name=p4 lab=g_lin}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=g_br}
C {devices/ipin.sym} -200 -250 0 0 {name=p6 lab=g_mat}
C {devices/iopin.sym} -200 -220 0 0 {name=p7 lab=g_sh}
C {devices/iopin.sym} -200 -190 0 0 {name=p8 lab=rep}
C {devices/iopin.sym} -200 -160 0 0 {name=p9 lab=mrep}
C {devices/iopin.sym} -200 -130 0 0 {name=p10 lab=mref}
C {devices/iopin.sym} -200 -100 0 0 {name=p11 lab=rep_s}
C {devices/iopin.sym} -200 -70 0 0 {name=p12 lab=rep_g}
T {RF PATH} 0 -480 0 0 0.5 0.5 {}
T {Every nfet has nrd = nrs = 0.14/W, the model's own default,
which the extracted netlist also gets.} 0 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 40 -300 0 0 {name=R_a W=20 L="19.55 r=\{2*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -330 0 1 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 40 -270 0 1 {name=l2 lab=mid}
T {50 ohm arm: one unit, 20 um wide;
r adds its two ends, each three rows
of 58 contacts, see the layout note} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 40 -120 0 0 {name=R_b W=20 L="19.55 r=\{2*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -150 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l4 lab=rf_out}
T {50 ohm arm, same unit as R_a} 70 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=M_bra L=0.15 W=22 nf=8 mult=1 ad=3.19 pd=24.32 as=3.9875 ps=30.4 nrd=0.0063636 nrs=0.0063636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l5 lab=rf_in}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l6 lab=gate_bra}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l7 lab=rf_out}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l8 lab=vss}
T {8 x 2.75 um, segment A: carries R1
alone near Vc = 1 V, so its drop
stays under a third of its
overdrive} 380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -120 0 0 {name=R_gbra W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l9 lab=tapa}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l10 lab=gate_bra}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l11 lab=vss}
T {110 k: gate follows RF, 4 ns feed} 350 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=M_brb L=0.15 W=44 nf=16 mult=1 ad=6.38 pd=48.64 as=7.1775 ps=54.72 nrd=0.0031818 nrs=0.0031818 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 1 {name=l12 lab=rf_in}
C {devices/lab_pin.sym} 300 100 0 0 {name=l13 lab=gate_brb}
C {devices/lab_pin.sym} 340 130 0 1 {name=l14 lab=rf_out}
C {devices/lab_pin.sym} 340 100 0 1 {name=l15 lab=vss}
T {16 x 2.75 um, segment B: gate I_off
x R_shift lower, off near Vc = 1 V;
A + B reach R1 at Vc = 0.1 V with
0.3 V to spare at ss, 85 C, low poly} 380 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 280 0 0 {name=R_gbrb W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 250 0 1 {name=l16 lab=g_br}
C {devices/lab_pin.sym} 320 310 0 1 {name=l17 lab=gate_brb}
C {devices/lab_pin.sym} 300 280 0 0 {name=l18 lab=vss}
T {110 k: gate follows RF, 4 ns feed} 350 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=M_sh L=0.15 W=132 nf=48 mult=1 ad=19.14 pd=145.92 as=19.9375 ps=152 nrd=0.0010606 nrs=0.0010606 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l20 lab=gate_sh}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l22 lab=vss}
T {48 x 2.75 um: R2 at Vc = 1 V within
OTA_mat's swing at ss, 85 C, low poly} 700 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 -120 0 0 {name=R_gsh W=0.35 L=109 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l23 lab=g_sh}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l24 lab=gate_sh}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l25 lab=vss}
T {110 k: gate follows RF, 13 ns feed} 670 -80 0 0 0.2 0.2 {}
T {LINEARITY REPLICA} 1000 -480 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=M_lina L=0.15 W=11 nf=4 mult=1 ad=1.595 pd=12.16 as=2.3925 ps=18.24 nrd=0.012727 nrs=0.012727 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 1 {name=l26 lab=rep_s}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l27 lab=g_lin}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l29 lab=vss}
T {4 x 2.75 um, A / 2} 1100 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -300 0 0 {name=M_linb L=0.15 W=22 nf=8 mult=1 ad=3.19 pd=24.32 as=3.9875 ps=30.4 nrd=0.0063636 nrs=0.0063636 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l30 lab=rep_s}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l31 lab=tapb}
C {devices/lab_pin.sym} 1360 -270 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l33 lab=vss}
T {8 x 2.75 um, B / 2, gate on the B
tap} 1400 -260 0 0 0.2 0.2 {}
T {REPLICA FORCE AND SENSE} 1000 420 0 0 0.5 0.5 {}
T {rep_s and rep_g leave the replica's own drain and source buses
and carry only the Vc divider's current, so d_ref is compared with
the drop across the replica alone. R_frep and R_sg keep the force
and sense nets apart. R_sg adds to the divider's bottom unit.} 1000 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1040 640 0 0 {name=R_frep W=8 L="1.65 r=\{2*rcp1/23\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l66 lab=rep}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l67 lab=rep_s}
T {I_rep in, 23 ohm} 1070 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1300 640 0 0 {name=R_sg W=8 L="1.65 r=\{2*rcp1/23\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l69 lab=rep_g}
T {source sense, 23 ohm} 1330 680 0 0 0.2 0.2 {}
T {CENTRING} 1000 -180 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 1040 -60 0 0 {name=R_offa W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -90 0 1 {name=l34 lab=g_lin}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l35 lab=tapa}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l36 lab=vss}
T {8.5 k, 0.43 R_x: centring of A} 1070 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 80 0 0 {name=R_shift W=0.35 L=131 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l37 lab=tapa}
C {devices/lab_pin.sym} 1040 110 0 1 {name=l38 lab=tapb}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l39 lab=vss}
T {120 k: B sits 150 mV below A at Vc
= 1 V} 1070 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=R_offb W=1.41 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 190 0 1 {name=l40 lab=tapb}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l41 lab=g_br}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 lab=vss}
T {8.5 k, 0.43 R_x: centring of B} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -60 0 0 {name=R_soff W=1.41 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l43 lab=g_mat}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l44 lab=g_sh}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l45 lab=vss}
T {11.3 k, 23 mV at 2 uA: also makes
up for the low gate of M_mbr} 1330 -20 0 0 0.2 0.2 {}
T {MATCHING REPLICA} 1700 -480 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_generic_po.sym} 1740 -300 0 0 {name=R_ma W=20 L="156.4 r=\{16*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -330 0 1 {name=l46 lab=mrep}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l47 lab=mmid}
T {8 units in series: K x R_a} 1770 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1740 -120 0 0 {name=R_mb W=20 L="156.4 r=\{16*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -150 0 1 {name=l48 lab=mmid}
C {devices/lab_pin.sym} 1740 -90 0 1 {name=l49 lab=mout}
T {K x R_b} 1770 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1740 60 0 0 {name=R_mt W=20 L="156.4 r=\{16*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l50 lab=mout}
C {devices/lab_pin.sym} 1740 90 0 1 {name=l51 lab=vss}
T {termination, K x 50 ohm} 1770 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1740 240 0 0 {name=R_ref W=20 L="156.4 r=\{16*(0.004011*sw_rp1+(rcp1/58)*((0.017048*sw_rp1)*(0.017048*sw_rp1)+3*(0.017048*sw_rp1)*(rcp1/58)+(rcp1/58)*(rcp1/58))/((0.017048*sw_rp1)*(0.017048*sw_rp1)+4*(0.017048*sw_rp1)*(rcp1/58)+3*(rcp1/58)*(rcp1/58)))\}" model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 210 0 1 {name=l52 lab=mref}
C {devices/lab_pin.sym} 1740 270 0 1 {name=l53 lab=vss}
T {reference, K x 50 ohm, in the
arms' array} 1770 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M_mbrb L=0.15 W=5.5 nf=2 mult=1 ad=0.7975 pd=6.08 as=1.595 ps=12.16 nrd=0.025455 nrs=0.025455 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l54 lab=mrep}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l55 lab=tapb}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l56 lab=mout}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l57 lab=vss}
T {2 x 2.75 um, B / K, gate on the B
tap} 2080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -300 0 0 {name=M_mbr L=0.15 W=2.75 nf=1 mult=1 ad=0.7975 pd=6.08 as=0.7975 ps=6.08 nrd=0.050909 nrs=0.050909 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -330 0 1 {name=l58 lab=mrep}
C {devices/lab_pin.sym} 2000 -300 0 0 {name=l59 lab=g_lin}
C {devices/lab_pin.sym} 2040 -270 0 1 {name=l60 lab=mout}
C {devices/lab_pin.sym} 2040 -300 0 1 {name=l61 lab=vss}
T {1 x 2.75 um, A / K at the top of
R_off} 2080 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -120 0 0 {name=M_msh L=0.15 W=16.5 nf=6 mult=1 ad=2.3925 pd=18.24 as=3.19 ps=24.32 nrd=0.0084848 nrs=0.0084848 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -150 0 1 {name=l62 lab=mmid}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=l63 lab=g_mat}
C {devices/lab_pin.sym} 2040 -90 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2040 -120 0 1 {name=l65 lab=vss}
T {6 x 2.75 um, M_sh / K} 2080 -80 0 0 0.2 0.2 {}
T {BODY CAPACITANCE} 1700 420 0 0 0.5 0.5 {}
T {44.2 fF per 50 ohm unit, half at each end, from the PDK's poly over
field values (crpf_precision and crpfsw_precision_16_2). Neither the
res_generic_po model nor Magic gives the body any, so the extracted
netlist adds them as plain capacitors. They are not netlisted here,
because LVS would take them for devices.} 1700 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1740 640 0 0 {name=C_ba1 m=1 value=22.1f spice_ignore=true}
C {devices/lab_pin.sym} 1740 610 0 1 {name=l100 lab=rf_in}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l101 lab=vss}
C {devices/capa.sym} 1900 640 0 0 {name=C_ba2 m=1 value=22.1f spice_ignore=true}
C {devices/lab_pin.sym} 1900 610 0 1 {name=l102 lab=mid}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l103 lab=vss}
C {devices/capa.sym} 2060 640 0 0 {name=C_bb1 m=1 value=22.1f spice_ignore=true}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l104 lab=mid}
C {devices/lab_pin.sym} 2060 670 0 1 {name=l105 lab=vss}
C {devices/capa.sym} 2220 640 0 0 {name=C_bb2 m=1 value=22.1f spice_ignore=true}
C {devices/lab_pin.sym} 2220 610 0 1 {name=l106 lab=rf_out}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l107 lab=vss}
C {devices/capa.sym} 2380 640 0 0 {name=C_bma1 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2380 610 0 1 {name=l108 lab=mrep}
C {devices/lab_pin.sym} 2380 670 0 1 {name=l109 lab=vss}
C {devices/capa.sym} 2540 640 0 0 {name=C_bma2 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2540 610 0 1 {name=l110 lab=mmid}
C {devices/lab_pin.sym} 2540 670 0 1 {name=l111 lab=vss}
C {devices/capa.sym} 1740 800 0 0 {name=C_bmb1 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 1740 770 0 1 {name=l112 lab=mmid}
C {devices/lab_pin.sym} 1740 830 0 1 {name=l113 lab=vss}
C {devices/capa.sym} 1900 800 0 0 {name=C_bmb2 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l114 lab=mout}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l115 lab=vss}
C {devices/capa.sym} 2060 800 0 0 {name=C_bmt1 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2060 770 0 1 {name=l116 lab=mout}
C {devices/lab_pin.sym} 2060 830 0 1 {name=l117 lab=vss}
C {devices/capa.sym} 2220 800 0 0 {name=C_bmt2 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l119 lab=vss}
C {devices/capa.sym} 2380 800 0 0 {name=C_bref1 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2380 770 0 1 {name=l120 lab=mref}
C {devices/lab_pin.sym} 2380 830 0 1 {name=l121 lab=vss}
C {devices/capa.sym} 2540 800 0 0 {name=C_bref2 m=1 value=177f spice_ignore=true}
C {devices/lab_pin.sym} 2540 770 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2540 830 0 1 {name=l123 lab=vss}
