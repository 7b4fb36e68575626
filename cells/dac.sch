v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=y1}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=y1_b}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=y2}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=y2_b}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=p1s}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=p1s_b}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=d1_p}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=d1_n}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=d2_p}
C {devices/opin.sym} -400 180 0 0 {name=p10 lab=d2_n}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=isnk_d1}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=isrc_d1}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=isnk_d2}
C {devices/iopin.sym} -400 260 0 0 {name=p14 lab=isrc_d2}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1R W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=pg1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=pm1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {15 uA at about 1.9 uA/um, Vds held near I*R} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1RC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=pm1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=isnk_d1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=pg1}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {wide cascode, the main device keeps about 0.4 V} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=pg1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=isnk_d1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {about 0.3 V at I_REF, ratiometric like I_REF*R} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MP1O W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 lab=pg1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l14 lab=ps1}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l15 lab=vdd}
T {15 uA at about 1.9 uA/um, Vds held near I*R} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP1OC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l16 lab=ps1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 lab=isnk_d1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l18 lab=src1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l19 lab=vdd}
T {wide, so its low Vdsat leaves room at slow_cold} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN1R W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l20 lab=nm1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l21 lab=ng1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l23 lab=vss}
T {15 uA at about 1.9 uA/um, Vds held near I*R} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MN1RC W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 220 0 1 {name=l24 lab=ng1}
C {devices/lab_pin.sym} 180 250 0 0 {name=l25 lab=isrc_d1}
C {devices/lab_pin.sym} 220 280 0 1 {name=l26 lab=nm1}
C {devices/lab_pin.sym} 220 250 0 1 {name=l27 lab=vss}
T {same as the main device, so Vds of the main is I*R less body effect} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R1N W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 220 0 0 {name=l28 lab=isrc_d1}
C {devices/lab_pin.sym} 500 280 0 0 {name=l29 lab=ng1}
C {devices/lab_pin.sym} 480 250 0 0 {name=l30 lab=vss}
T {0.3 V at the nominal current, ratiometric like I_REF*R} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MN1O W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 220 0 1 {name=l31 lab=ns1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l32 lab=ng1}
C {devices/lab_pin.sym} 820 280 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l34 lab=vss}
T {15 uA at about 1.9 uA/um, Vds held near I*R} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MN1OC W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l35 lab=snk1}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l36 lab=isrc_d1}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l37 lab=ns1}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l38 lab=vss}
T {leaves 0.3 V of Vds at a node of 0.55 V} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 250 0 0 {name=MS1A W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l39 lab=src1}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l40 lab=y2}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l41 lab=a1}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l42 lab=vss}
T {native, 0.6 V of overdrive at 1.05 V} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 250 0 0 {name=MS1B W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l43 lab=src1}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l44 lab=y2_b}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l45 lab=b1}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l46 lab=vss}
T {native, 0.6 V of overdrive at 1.05 V} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 500 0 0 {name=MS1C W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l47 lab=b1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l48 lab=y2}
C {devices/lab_pin.sym} 220 530 0 1 {name=l49 lab=snk1}
C {devices/lab_pin.sym} 220 500 0 1 {name=l50 lab=vss}
T {native, matched to the source side} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 500 0 0 {name=MS1D W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 1 {name=l51 lab=a1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l52 lab=y2_b}
C {devices/lab_pin.sym} 520 530 0 1 {name=l53 lab=snk1}
C {devices/lab_pin.sym} 520 500 0 1 {name=l54 lab=vss}
T {native, matched to the source side} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 500 0 0 {name=MS1E W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l55 lab=a1}
C {devices/lab_pin.sym} 780 500 0 0 {name=l56 lab=p1s}
C {devices/lab_pin.sym} 820 530 0 1 {name=l57 lab=d1_p}
C {devices/lab_pin.sym} 820 500 0 1 {name=l58 lab=vss}
T {steering, as the resonator's own} 740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 500 0 0 {name=MS1F W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l59 lab=b1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l60 lab=p1s}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l61 lab=d1_n}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l62 lab=vss}
T {steering, as the resonator's own} 1040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 500 0 0 {name=MS1G W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l63 lab=a1}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l64 lab=p1s_b}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l65 lab=dump}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l66 lab=vss}
T {dump, keeps the outputs saturated off phase} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 500 0 0 {name=MS1H W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l67 lab=b1}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l68 lab=p1s_b}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l69 lab=dump}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l70 lab=vss}
T {dump, keeps the outputs saturated off phase} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=MP2R W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 720 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 180 750 0 0 {name=l72 lab=pg2}
C {devices/lab_pin.sym} 220 780 0 1 {name=l73 lab=pm2}
C {devices/lab_pin.sym} 220 750 0 1 {name=l74 lab=vdd}
T {one of four units, 1:4 to DAC2} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=MP2RC W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 720 0 1 {name=l75 lab=pm2}
C {devices/lab_pin.sym} 480 750 0 0 {name=l76 lab=isnk_d2}
C {devices/lab_pin.sym} 520 780 0 1 {name=l77 lab=pg2}
C {devices/lab_pin.sym} 520 750 0 1 {name=l78 lab=vdd}
T {one of four units, as MP2OC} 440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 750 0 0 {name=R2P W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 720 0 0 {name=l79 lab=pg2}
C {devices/lab_pin.sym} 800 780 0 0 {name=l80 lab=isnk_d2}
C {devices/lab_pin.sym} 780 750 0 0 {name=l81 lab=vss}
T {about 0.3 V at I_REF, ratiometric like I_REF*R} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 750 0 0 {name=MP2O W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l83 lab=pg2}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l84 lab=ps2}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l85 lab=vdd}
T {3.75 uA at about 1.9 uA/um, Vds held near I*R} 1040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 750 0 0 {name=MP2OC W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l86 lab=ps2}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l87 lab=isnk_d2}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l88 lab=src2}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l89 lab=vdd}
T {a quarter of the DAC1 cascode} 1340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 750 0 0 {name=MN2R W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l90 lab=nm2}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l91 lab=ng2}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l93 lab=vss}
T {one of four units, 1:4 to DAC2} 1640 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN2RC W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l94 lab=ng2}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l95 lab=isrc_d2}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l96 lab=nm2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l97 lab=vss}
T {one of four units, as MN2OC} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=R2N W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 0 0 {name=l98 lab=isrc_d2}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l99 lab=ng2}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l100 lab=vss}
T {0.3 V at the nominal current, ratiometric like I_REF*R} 440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN2O W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l101 lab=ns2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l102 lab=ng2}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l104 lab=vss}
T {3.75 uA at about 1.9 uA/um, Vds held near I*R} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MN2OC W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l105 lab=snk2}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l106 lab=isrc_d2}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l107 lab=ns2}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l108 lab=vss}
T {leaves 0.3 V of Vds at a node of 0.55 V} 1040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1000 0 0 {name=MS2A W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l109 lab=src2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l110 lab=y1}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l111 lab=a2}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l112 lab=vss}
T {native, 0.6 V of overdrive at 1.05 V} 1340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 1000 0 0 {name=MS2B W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l113 lab=src2}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l114 lab=y1_b}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l115 lab=b2}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l116 lab=vss}
T {native, 0.6 V of overdrive at 1.05 V} 1640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 1250 0 0 {name=MS2C W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l117 lab=b2}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l118 lab=y1}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l119 lab=snk2}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l120 lab=vss}
T {native, matched to the source side} 140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 1250 0 0 {name=MS2D W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l121 lab=a2}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l122 lab=y1_b}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l123 lab=snk2}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l124 lab=vss}
T {native, matched to the source side} 440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1250 0 0 {name=MS2E W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l125 lab=a2}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l126 lab=p1s}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l127 lab=d2_p}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l128 lab=vss}
T {steering, as the resonator's own} 740 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 1250 0 0 {name=MS2F W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l129 lab=b2}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l130 lab=p1s}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l131 lab=d2_n}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l132 lab=vss}
T {steering, as the resonator's own} 1040 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1250 0 0 {name=MS2G W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l133 lab=a2}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l134 lab=p1s_b}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l135 lab=dump}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l136 lab=vss}
T {dump, keeps the outputs saturated off phase} 1340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 1250 0 0 {name=MS2H W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l137 lab=b2}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l138 lab=p1s_b}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l139 lab=dump}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l140 lab=vss}
T {dump, keeps the outputs saturated off phase} 1640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MPD W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l142 lab=pg2}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l143 lab=dump}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l144 lab=vdd}
T {3.75 uA into the dump, the DAC currents cancel there} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MND W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l145 lab=dump}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l146 lab=dump}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l148 lab=vss}
T {holds the dump near 0.75 V like a resonator node} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2500 0 0 {name=MP2R_1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l71_mp2r1 lab=vdd}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l72_mp2r1 lab=pg2}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l73_mp2r1 lab=pm2}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l74_mp2r1 lab=vdd}
T {one of four units, 1:4 to DAC2} 140 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2750 0 0 {name=MP2R_2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l71_mp2r2 lab=vdd}
C {devices/lab_pin.sym} 180 2750 0 0 {name=l72_mp2r2 lab=pg2}
C {devices/lab_pin.sym} 220 2780 0 1 {name=l73_mp2r2 lab=pm2}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l74_mp2r2 lab=vdd}
T {one of four units, 1:4 to DAC2} 140 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3000 0 0 {name=MP2R_3 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l71_mp2r3 lab=vdd}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l72_mp2r3 lab=pg2}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l73_mp2r3 lab=pm2}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l74_mp2r3 lab=vdd}
T {one of four units, 1:4 to DAC2} 140 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3250 0 0 {name=MP2RC_1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 3220 0 1 {name=l75_mp2rc1 lab=pm2}
C {devices/lab_pin.sym} 480 3250 0 0 {name=l76_mp2rc1 lab=isnk_d2}
C {devices/lab_pin.sym} 520 3280 0 1 {name=l77_mp2rc1 lab=pg2}
C {devices/lab_pin.sym} 520 3250 0 1 {name=l78_mp2rc1 lab=vdd}
T {one of four units, as MP2OC} 440 3300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3500 0 0 {name=MP2RC_2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 3470 0 1 {name=l75_mp2rc2 lab=pm2}
C {devices/lab_pin.sym} 480 3500 0 0 {name=l76_mp2rc2 lab=isnk_d2}
C {devices/lab_pin.sym} 520 3530 0 1 {name=l77_mp2rc2 lab=pg2}
C {devices/lab_pin.sym} 520 3500 0 1 {name=l78_mp2rc2 lab=vdd}
T {one of four units, as MP2OC} 440 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3750 0 0 {name=MP2RC_3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 3720 0 1 {name=l75_mp2rc3 lab=pm2}
C {devices/lab_pin.sym} 480 3750 0 0 {name=l76_mp2rc3 lab=isnk_d2}
C {devices/lab_pin.sym} 520 3780 0 1 {name=l77_mp2rc3 lab=pg2}
C {devices/lab_pin.sym} 520 3750 0 1 {name=l78_mp2rc3 lab=vdd}
T {one of four units, as MP2OC} 440 3800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4000 0 0 {name=MN2R_1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 3970 0 1 {name=l90_mn2r1 lab=nm2}
C {devices/lab_pin.sym} 1680 4000 0 0 {name=l91_mn2r1 lab=ng2}
C {devices/lab_pin.sym} 1720 4030 0 1 {name=l92_mn2r1 lab=vss}
C {devices/lab_pin.sym} 1720 4000 0 1 {name=l93_mn2r1 lab=vss}
T {one of four units, 1:4 to DAC2} 1640 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4250 0 0 {name=MN2R_2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 4220 0 1 {name=l90_mn2r2 lab=nm2}
C {devices/lab_pin.sym} 1680 4250 0 0 {name=l91_mn2r2 lab=ng2}
C {devices/lab_pin.sym} 1720 4280 0 1 {name=l92_mn2r2 lab=vss}
C {devices/lab_pin.sym} 1720 4250 0 1 {name=l93_mn2r2 lab=vss}
T {one of four units, 1:4 to DAC2} 1640 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4500 0 0 {name=MN2R_3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 4470 0 1 {name=l90_mn2r3 lab=nm2}
C {devices/lab_pin.sym} 1680 4500 0 0 {name=l91_mn2r3 lab=ng2}
C {devices/lab_pin.sym} 1720 4530 0 1 {name=l92_mn2r3 lab=vss}
C {devices/lab_pin.sym} 1720 4500 0 1 {name=l93_mn2r3 lab=vss}
T {one of four units, 1:4 to DAC2} 1640 4550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5000 0 0 {name=MN2RC_1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 4970 0 1 {name=l94_mn2rc1 lab=ng2}
C {devices/lab_pin.sym} 180 5000 0 0 {name=l95_mn2rc1 lab=isrc_d2}
C {devices/lab_pin.sym} 220 5030 0 1 {name=l96_mn2rc1 lab=nm2}
C {devices/lab_pin.sym} 220 5000 0 1 {name=l97_mn2rc1 lab=vss}
T {one of four units, as MN2OC} 140 5050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5250 0 0 {name=MN2RC_2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 5220 0 1 {name=l94_mn2rc2 lab=ng2}
C {devices/lab_pin.sym} 180 5250 0 0 {name=l95_mn2rc2 lab=isrc_d2}
C {devices/lab_pin.sym} 220 5280 0 1 {name=l96_mn2rc2 lab=nm2}
C {devices/lab_pin.sym} 220 5250 0 1 {name=l97_mn2rc2 lab=vss}
T {one of four units, as MN2OC} 140 5300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5500 0 0 {name=MN2RC_3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 5470 0 1 {name=l94_mn2rc3 lab=ng2}
C {devices/lab_pin.sym} 180 5500 0 0 {name=l95_mn2rc3 lab=isrc_d2}
C {devices/lab_pin.sym} 220 5530 0 1 {name=l96_mn2rc3 lab=nm2}
C {devices/lab_pin.sym} 220 5500 0 1 {name=l97_mn2rc3 lab=vss}
T {one of four units, as MN2OC} 140 5550 0 0 0.2 0.2 {}
