v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=ib_r1_0}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=ib_r1_1}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=ib_r1_2}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=ib_r2_0}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=ib_r2_1}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=ib_r2_2}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=isnk_d1}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=isrc_d1}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=isnk_d2}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=isrc_d2}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=isnk_c}
C {devices/iopin.sym} -400 260 0 0 {name=p14 lab=isrc_c}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=isnk_b}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RDIV1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=div1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {four equal units, vdd/4 at the tap} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RDIV2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l4 lab=div1}
C {devices/lab_pin.sym} 500 30 0 0 {name=l5 lab=div2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RDIV3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=div2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=tap}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RDIV4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l10 lab=tap}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RFILT W=0.35 L=855 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=tap}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l15 lab=vss}
T {with the tap, 16 kHz on CFILT} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CFILT model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l16 lab=vref}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l17 lab=vss}
T {about 10 pF} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 250 0 0 {name=RREF W=1 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 220 0 0 {name=l18 lab=sense}
C {devices/lab_pin.sym} 200 280 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 180 250 0 0 {name=l20 lab=vss}
T {same unit as the input resistors} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 250 0 0 {name=MTBIAS W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 280 0 1 {name=l21 lab=tbias}
C {devices/lab_pin.sym} 480 250 0 0 {name=l22 lab=tbias}
C {devices/lab_pin.sym} 520 220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 250 0 1 {name=l24 lab=vdd}
T {fed from a resistor, so the amplifier runs before the master} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=RTBIAS W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 220 0 0 {name=l25 lab=tbias}
C {devices/lab_pin.sym} 800 280 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 780 250 0 0 {name=l27 lab=vss}
T {about 1.6 uA a branch} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 250 0 0 {name=MTA W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l28 lab=tail_a}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l29 lab=tbias}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 250 0 0 {name=MTB W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l32 lab=tail_b}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l33 lab=tbias}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1700 250 0 0 {name=RDEG W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l36 lab=tail_a}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l37 lab=tail_b}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l38 lab=vss}
T {degenerates the pair, so CCOMP stays small} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=MINA W=8 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 530 0 1 {name=l39 lab=amp_mirror}
C {devices/lab_pin.sym} 180 500 0 0 {name=l40 lab=vref}
C {devices/lab_pin.sym} 220 470 0 1 {name=l41 lab=tail_a}
C {devices/lab_pin.sym} 220 500 0 1 {name=l42 lab=tail_a}
T {PMOS pair, its inputs sit near vdd/4} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 500 0 0 {name=MINB W=8 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 530 0 1 {name=l43 lab=amp_out}
C {devices/lab_pin.sym} 480 500 0 0 {name=l44 lab=sense}
C {devices/lab_pin.sym} 520 470 0 1 {name=l45 lab=tail_b}
C {devices/lab_pin.sym} 520 500 0 1 {name=l46 lab=tail_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MLDA W=2 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l47 lab=amp_mirror}
C {devices/lab_pin.sym} 780 500 0 0 {name=l48 lab=amp_mirror}
C {devices/lab_pin.sym} 820 530 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l50 lab=vss}
T {lvt, leaves the pair drain room when hot} 740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 500 0 0 {name=MLDB W=2 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l51 lab=amp_out}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l52 lab=amp_mirror}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=CCOMP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l55 lab=amp_out}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l56 lab=vss}
T {dominant pole, 0.7 MHz crossover} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=MDRV W=10 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l57 lab=pcasc}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l58 lab=amp_out}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l60 lab=vss}
T {at the loads' current density, so no systematic offset} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=MPA W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 780 0 1 {name=l61 lab=pa}
C {devices/lab_pin.sym} 180 750 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 220 720 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 1 {name=l64 lab=vdd}
T {unit, 15 uA} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=MPAC W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 780 0 1 {name=l65 lab=pgate}
C {devices/lab_pin.sym} 480 750 0 0 {name=l66 lab=pcasc}
C {devices/lab_pin.sym} 520 720 0 1 {name=l67 lab=pa}
C {devices/lab_pin.sym} 520 750 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 750 0 0 {name=RPA W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 720 0 0 {name=l69 lab=pgate}
C {devices/lab_pin.sym} 800 780 0 0 {name=l70 lab=pcasc}
C {devices/lab_pin.sym} 780 750 0 0 {name=l71 lab=vss}
T {0.3 V across, as in the DAC} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 750 0 0 {name=MPX W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l72 lab=px}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l73 lab=pgate}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 750 0 0 {name=MPXC W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l76 lab=sense}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l77 lab=pcasc}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l78 lab=px}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 750 0 0 {name=MPN W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l80 lab=pn}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l81 lab=pgate}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPNC W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l84 lab=ncasc}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l85 lab=pcasc}
C {devices/lab_pin.sym} 220 970 0 1 {name=l86 lab=pn}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 500 1000 0 0 {name=RNN W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 0 0 {name=l88 lab=ncasc}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l89 lab=ngate}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNNC W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l91 lab=ngate}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l92 lab=ncasc}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l93 lab=nn}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MNN W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l95 lab=nn}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l96 lab=ngate}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l98 lab=vss}
T {unit, 15 uA} 1040 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MSU1 W=0.42 L=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l99 lab=idle}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l100 lab=tbias}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l102 lab=vss}
T {weak pull-down from the amplifier bias, under 1 uA} 1340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1000 0 0 {name=MSU2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l103 lab=idle}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l104 lab=pgate}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l106 lab=vdd}
T {a quarter of the unit, lifts idle once the master runs} 1640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1250 0 0 {name=MSU3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l107 lab=amp_out}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l108 lab=idle}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l110 lab=vdd}
T {lifts the second stage while the master is dead} 140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MNS0 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l111 lab=ns0}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l112 lab=ngate}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l114 lab=vss}
T {cascoded copy of the unit} 440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MNS0C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l115 lab=ib_r1_0}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l116 lab=ncasc}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l117 lab=ns0}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1250 0 0 {name=MNS1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l119 lab=ns1}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l120 lab=ngate}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1250 0 0 {name=MNS1C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l123 lab=ib_r1_1}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l124 lab=ncasc}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l125 lab=ns1}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1250 0 0 {name=MNS2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1220 0 1 {name=l127 lab=ns2}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l128 lab=ngate}
C {devices/lab_pin.sym} 1720 1280 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNS2C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l131 lab=ib_r1_2}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l132 lab=ncasc}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l133 lab=ns2}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MNS3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l135 lab=ns3}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l136 lab=ngate}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNS3C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l139 lab=ib_r2_0}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l140 lab=ncasc}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l141 lab=ns3}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=MNS4 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l143 lab=ns4}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l144 lab=ngate}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MNS4C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l147 lab=ib_r2_1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l148 lab=ncasc}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l149 lab=ns4}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MNS5 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l151 lab=ns5}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l152 lab=ngate}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=MNS5C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1720 0 1 {name=l155 lab=ib_r2_2}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l156 lab=ncasc}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l157 lab=ns5}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=MNS6 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1720 0 1 {name=l159 lab=ns6}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l160 lab=ngate}
C {devices/lab_pin.sym} 520 1780 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 520 1750 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1750 0 0 {name=MNS6C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1720 0 1 {name=l163 lab=isnk_d1}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l164 lab=ncasc}
C {devices/lab_pin.sym} 820 1780 0 1 {name=l165 lab=ns6}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1750 0 0 {name=MNS7 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1720 0 1 {name=l167 lab=ns7}
C {devices/lab_pin.sym} 1080 1750 0 0 {name=l168 lab=ngate}
C {devices/lab_pin.sym} 1120 1780 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1120 1750 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=MNS7C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1720 0 1 {name=l171 lab=isnk_d2}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l172 lab=ncasc}
C {devices/lab_pin.sym} 1420 1780 0 1 {name=l173 lab=ns7}
C {devices/lab_pin.sym} 1420 1750 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1750 0 0 {name=MNS8 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1720 0 1 {name=l175 lab=ns8}
C {devices/lab_pin.sym} 1680 1750 0 0 {name=l176 lab=ngate}
C {devices/lab_pin.sym} 1720 1780 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1720 1750 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MNS8C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l179 lab=isnk_c}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l180 lab=ncasc}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l181 lab=ns8}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MNS9 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1970 0 1 {name=l183 lab=ns9}
C {devices/lab_pin.sym} 480 2000 0 0 {name=l184 lab=ngate}
C {devices/lab_pin.sym} 520 2030 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 520 2000 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNS9C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l187 lab=isnk_b}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l188 lab=ncasc}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l189 lab=ns9}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2000 0 0 {name=MPS0 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l191 lab=ps0}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l192 lab=pgate}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l194 lab=vdd}
T {cascoded copy of the unit} 1040 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2000 0 0 {name=MPS0C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l195 lab=isrc_d1}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l196 lab=pcasc}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l197 lab=ps0}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2000 0 0 {name=MPS1 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=l199 lab=ps1}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=l200 lab=pgate}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2250 0 0 {name=MPS1C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l203 lab=isrc_d2}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l204 lab=pcasc}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l205 lab=ps1}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l206 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2250 0 0 {name=MPS2 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l207 lab=ps2}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l208 lab=pgate}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2250 0 0 {name=MPS2C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l211 lab=isrc_c}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l212 lab=pcasc}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l213 lab=ps2}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l214 lab=vdd}
