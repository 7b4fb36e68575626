v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=cmp_p}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=cmp_n}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=latch}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=latch_b}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=take}
C {devices/ipin.sym} -400 280 0 0 {name=p15 lab=shift}
C {devices/ipin.sym} -400 300 0 0 {name=p16 lab=shift_b}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=p1s}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=p1s_b}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=y1}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=y1_b}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=y2}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=y2_b}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=bs}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=isnk_c}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=isrc_c}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPB W=6 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=isnk_c}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=isnk_c}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {diode for isnk_c, 2.5 uA/um keeps the port at 0.7 to 1.2 V} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNB W=3 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=isrc_c}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=isrc_c}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {terminates isrc_c, port near 0.75 V} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPIP W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=isnk_c}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=cmp_p}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {20 uA, 4/3 of the diode, above the largest input} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MPIN W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l14 lab=isnk_c}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l15 lab=cmp_n}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
T {20 uA, 4/3 of the diode, above the largest input} 1040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MNIP W=3 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l17 lab=cmp_p}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=cmp_p}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l20 lab=vss}
T {holds cmp_p at 0.63 to 0.92 V for 8 to 32 uA} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MNIN W=3 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=cmp_n}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=cmp_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=vss}
T {holds cmp_n at 0.63 to 0.92 V for 8 to 32 uA} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=MNMP W=3 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 220 0 1 {name=l25 lab=x_p}
C {devices/lab_pin.sym} 180 250 0 0 {name=l26 lab=cmp_p}
C {devices/lab_pin.sym} 220 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 250 0 1 {name=l28 lab=vss}
T {unit copy, its gate shields cmp_p from the latch swing} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 250 0 0 {name=MNMN W=3 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 220 0 1 {name=l29 lab=x_n}
C {devices/lab_pin.sym} 480 250 0 0 {name=l30 lab=cmp_n}
C {devices/lab_pin.sym} 520 280 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l32 lab=vss}
T {unit copy, its gate shields cmp_n from the latch swing} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=MPPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 250 0 0 {name=l34 lab=latch}
C {devices/lab_pin.sym} 820 280 0 1 {name=l35 lab=x_p}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 lab=vdd}
T {precharge, carries the copy current while latch is low} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPPN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l38 lab=latch}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l39 lab=x_n}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l40 lab=vdd}
T {precharge, carries the copy current while latch is low} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 250 0 0 {name=MNXP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l41 lab=x_p}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l42 lab=x_n}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l44 lab=vss}
T {lvt for regeneration speed at slow_cold} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 250 0 0 {name=MNXN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l45 lab=x_n}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l46 lab=x_p}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l48 lab=vss}
T {lvt for regeneration speed at slow_cold} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MPXP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=x_n}
C {devices/lab_pin.sym} 220 530 0 1 {name=l51 lab=x_p}
C {devices/lab_pin.sym} 220 500 0 1 {name=l52 lab=vdd}
T {restores the high side against the copy current} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=MPXN W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=x_p}
C {devices/lab_pin.sym} 520 530 0 1 {name=l55 lab=x_n}
C {devices/lab_pin.sym} 520 500 0 1 {name=l56 lab=vdd}
T {restores the high side against the copy current} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNT W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=strobe}
C {devices/lab_pin.sym} 820 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 lab=vss}
T {tail switch, twice a latch device, on a delayed strobe} 740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l61 lab=set}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l62 lab=x_p}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l64 lab=vss}
T {equal loads on x_p and x_n whatever y1 holds} 1040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPS W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l66 lab=x_p}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l67 lab=set}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l68 lab=vdd}
T {weak: set and reset settle inside e3 to e4, before take} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MNR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l69 lab=reset}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l70 lab=x_n}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l72 lab=vss}
T {equal loads on x_p and x_n whatever y1 holds} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MPR W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 720 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 180 750 0 0 {name=l74 lab=x_n}
C {devices/lab_pin.sym} 220 780 0 1 {name=l75 lab=reset}
C {devices/lab_pin.sym} 220 750 0 1 {name=l76 lab=vdd}
T {weak: set and reset settle inside e3 to e4, before take} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=MP1A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 720 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 480 750 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 520 780 0 1 {name=l79 lab=y1_s}
C {devices/lab_pin.sym} 520 750 0 1 {name=l80 lab=vdd}
T {series pair, twice the NMOS} 440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=MP1B W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 720 0 1 {name=l81 lab=y1_s}
C {devices/lab_pin.sym} 780 750 0 0 {name=l82 lab=y1_b}
C {devices/lab_pin.sym} 820 780 0 1 {name=l83 lab=y1}
C {devices/lab_pin.sym} 820 750 0 1 {name=l84 lab=vdd}
T {series pair, twice the NMOS} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l85 lab=y1}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l87 lab=y1_r}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l88 lab=vss}
T {minimum} 1040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l89 lab=y1}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l90 lab=y1_b}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l92 lab=vss}
T {minimum} 1340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 750 0 0 {name=MP2A W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l94 lab=set}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l95 lab=y1_b_s}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l96 lab=vdd}
T {series pair, twice the NMOS} 1640 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MP2B W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l97 lab=y1_b_s}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l98 lab=y1}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l99 lab=y1_b}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l100 lab=vdd}
T {series pair, twice the NMOS} 140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 970 0 1 {name=l101 lab=y1_b}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l103 lab=y1_b_r}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l104 lab=vss}
T {minimum} 440 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l105 lab=y1_b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l106 lab=y1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l108 lab=vss}
T {minimum} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MN1T W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l109 lab=y1_r}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l110 lab=take}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l112 lab=vss}
T {y1 takes reset only once p1m is off} 1040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP1T W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l114 lab=take}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l115 lab=y1_s}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l116 lab=vdd}
T {beside MP1A, so y1 pulls up freely outside take} 1340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1000 0 0 {name=MPC1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l118 lab=m}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l119 lab=y2_c1}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l120 lab=vdd}
T {slave inverter on shift, beats the keeper} 1640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1250 0 0 {name=MPC2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l121 lab=y2_c1}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l122 lab=shift_b}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l123 lab=y2_b}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l124 lab=vdd}
T {slave inverter on shift, beats the keeper} 140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MNC2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l125 lab=y2_b}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l126 lab=shift}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l127 lab=y2_c2}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l128 lab=vss}
T {slave inverter on shift, beats the keeper} 440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MNC1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l129 lab=y2_c2}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l130 lab=m}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l132 lab=vss}
T {slave inverter on shift, beats the keeper} 740 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=MNY2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l133 lab=y2}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l134 lab=y2_b}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l136 lab=vss}
T {minimum} 1040 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1250 0 0 {name=MPY2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l138 lab=y2_b}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l139 lab=y2}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l140 lab=vdd}
T {minimum} 1340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1250 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l141 lab=y2_b}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l142 lab=y2}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l144 lab=vss}
T {weak keeper, long so the clocked inverter wins} 1640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l146 lab=y2}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l147 lab=y2_b}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l148 lab=vdd}
T {weak keeper, long so the clocked inverter wins} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MNBS W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l149 lab=bs}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l150 lab=y1_b}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l152 lab=vss}
T {50 fF in under 0.3 ns} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPBS W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l154 lab=y1_b}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l155 lab=bs}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l156 lab=vdd}
T {50 fF in under 0.3 ns} 740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1500 0 0 {name=MPD W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l158 lab=latch_b}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l159 lab=strobe}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l160 lab=vdd}
T {slow pull-up, the tail waits about 0.3 ns} 1040 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MND W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l161 lab=strobe}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l162 lab=latch_b}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l164 lab=vss}
T {minimum, releases the tail at once} 1340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1750 0 0 {name=MN2T W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1720 0 1 {name=l165 lab=y1_b_r}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l166 lab=take}
C {devices/lab_pin.sym} 1120 1780 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=l168 lab=vss}
T {y1_b takes set only once p1m is off} 1040 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1750 0 0 {name=MP2T W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1720 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l170 lab=take}
C {devices/lab_pin.sym} 1420 1780 0 1 {name=l171 lab=y1_b_s}
C {devices/lab_pin.sym} 1420 1750 0 1 {name=l172 lab=vdd}
T {beside MP2A, so y1_b pulls up freely outside take} 1340 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MPM1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l174 lab=y1}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l175 lab=m_c1}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l176 lab=vdd}
T {master inverter, open only from e0 to e3} 140 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=MPM2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l177 lab=m_c1}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l178 lab=p1s_b}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l179 lab=m_c2}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l180 lab=vdd}
T {master inverter, open only from e0 to e3} 440 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MPM3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l181 lab=m_c2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l182 lab=latch}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l183 lab=m_b}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l184 lab=vdd}
T {master inverter, shut a slot before take} 740 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=MNM3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l185 lab=m_b}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l186 lab=latch_b}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l187 lab=m_c3}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l188 lab=vss}
T {master inverter, shut a slot before take} 1040 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MNM2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l189 lab=m_c3}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l190 lab=p1s}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l191 lab=m_c4}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l192 lab=vss}
T {master inverter, open only from e0 to e3} 1340 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2000 0 0 {name=MNM1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l193 lab=m_c4}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l194 lab=y1}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l196 lab=vss}
T {master inverter, open only from e0 to e3} 1640 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2250 0 0 {name=MNMI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l197 lab=m}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l198 lab=m_b}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l200 lab=vss}
T {minimum} 140 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2250 0 0 {name=MPMI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l202 lab=m_b}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l203 lab=m}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l204 lab=vdd}
T {minimum} 440 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2250 0 0 {name=MNMK W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l205 lab=m_b}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l206 lab=m}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l208 lab=vss}
T {weak keeper, long so the master inverter wins} 740 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2250 0 0 {name=MPMK W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2220 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1080 2250 0 0 {name=l210 lab=m}
C {devices/lab_pin.sym} 1120 2280 0 1 {name=l211 lab=m_b}
C {devices/lab_pin.sym} 1120 2250 0 1 {name=l212 lab=vdd}
T {weak keeper, long so the master inverter wins} 1040 2300 0 0 0.2 0.2 {}
T {Tail strobe. Precharge releases on latch while the tail is held off on a slow inverter of latch_b, so the copy currents first pull x_p and x_n apart on their own. Started at once, the regeneration outruns the time step of the loop benches and comes out on either side.} 140 2350 0 0 0.3 0.3 {}
