v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=vin_ref}
C {devices/opin.sym} -400 40 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=p1s}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=p1s_b}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=isnk_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPD W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 lab=pd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=pgate}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {unit, 15 uA from the bias block} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPDC W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=isnk_b}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 lab=pd}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RPD W=0.35 L=25.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=pgate}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=isnk_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {0.4 V, keeps the PMOS units saturated} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MPY W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l12 lab=py}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPYC W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l16 lab=ncasc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l17 lab=isnk_b}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l18 lab=py}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RNY W=0.35 L=19.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l20 lab=ncasc}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l21 lab=ngate}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MNYC W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 220 0 1 {name=l23 lab=ngate}
C {devices/lab_pin.sym} 180 250 0 0 {name=l24 lab=ncasc}
C {devices/lab_pin.sym} 220 280 0 1 {name=l25 lab=ny}
C {devices/lab_pin.sym} 220 250 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNY W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 220 0 1 {name=l27 lab=ny}
C {devices/lab_pin.sym} 480 250 0 0 {name=l28 lab=ngate}
C {devices/lab_pin.sym} 520 280 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l30 lab=vss}
T {unit, 15 uA} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 250 0 0 {name=MPU1 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 280 0 1 {name=l31 lab=pu}
C {devices/lab_pin.sym} 780 250 0 0 {name=l32 lab=pgate}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 250 0 1 {name=l34 lab=vdd}
T {three units, so the dump takes a single-ended 0 dBFS peak} 740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 250 0 0 {name=MPU2 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l35 lab=pu}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l36 lab=pgate}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 250 0 0 {name=MPU1C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l39 lab=dump}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l40 lab=isnk_b}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l41 lab=pu}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 250 0 0 {name=MPU2C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l43 lab=dump}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l44 lab=isnk_b}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l45 lab=pu}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MDUMP W=15 L=4 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l47 lab=dump}
C {devices/lab_pin.sym} 180 500 0 0 {name=l48 lab=dump}
C {devices/lab_pin.sym} 220 530 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 220 500 0 1 {name=l50 lab=vss}
T {3 uA/um, the current density of a 32/4 memory device at 96 uA} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RINP W=1 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l51 lab=vin}
C {devices/lab_pin.sym} 500 530 0 0 {name=l52 lab=in_p}
C {devices/lab_pin.sym} 480 500 0 0 {name=l53 lab=vss}
T {two units of the reference resistor, 15 kohm, so 0.45 V gives 15 uA a side} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MBP1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l54 lab=b_p}
C {devices/lab_pin.sym} 780 500 0 0 {name=l55 lab=ngate}
C {devices/lab_pin.sym} 820 530 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l57 lab=vss}
T {three units, 45 uA, 15 uA left at a single-ended 0 dBFS peak} 740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MBP2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l58 lab=b_p}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l59 lab=ngate}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MBP1C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l62 lab=in_p}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l63 lab=ncasc}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l64 lab=b_p}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MBP2C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l66 lab=in_p}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l67 lab=ncasc}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l68 lab=b_p}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=MAP W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 720 0 1 {name=l70 lab=reg_p}
C {devices/lab_pin.sym} 180 750 0 0 {name=l71 lab=in_p}
C {devices/lab_pin.sym} 220 780 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 220 750 0 1 {name=l73 lab=vss}
T {regulation amplifier, holds the input node at its Vgs} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 750 0 0 {name=MLP W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 780 0 1 {name=l74 lab=reg_p}
C {devices/lab_pin.sym} 480 750 0 0 {name=l75 lab=pgate}
C {devices/lab_pin.sym} 520 720 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 520 750 0 1 {name=l77 lab=vdd}
T {a quarter of the unit} 440 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 750 0 0 {name=CREGP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 720 0 0 {name=l78 lab=reg_p}
C {devices/lab_pin.sym} 800 780 0 0 {name=l79 lab=vss}
T {dominant pole of the regulation loop} 740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 750 0 0 {name=MCP W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l80 lab=o_p}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l81 lab=reg_p}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l82 lab=in_p}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l83 lab=vss}
T {regulated common gate, carries bias and signal} 1040 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 750 0 0 {name=MXP1 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l84 lab=x_p}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l85 lab=pgate}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l87 lab=vdd}
T {three units, cancel the bias at the output} 1340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 750 0 0 {name=MXP2 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l88 lab=x_p}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l89 lab=pgate}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MXP1C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l92 lab=o_p}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l93 lab=isnk_b}
C {devices/lab_pin.sym} 220 970 0 1 {name=l94 lab=x_p}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1000 0 0 {name=MXP2C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1030 0 1 {name=l96 lab=o_p}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l97 lab=isnk_b}
C {devices/lab_pin.sym} 520 970 0 1 {name=l98 lab=x_p}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1000 0 0 {name=MSP W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l100 lab=o_p}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l101 lab=p1s}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l102 lab=out_p}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l103 lab=vss}
T {steering, as the DAC} 740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 1000 0 0 {name=MDP W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l104 lab=o_p}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l105 lab=p1s_b}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l106 lab=dump}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=RINN W=1 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l108 lab=vin_ref}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l109 lab=in_n}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MBN1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l111 lab=b_n}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l112 lab=ngate}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MBN2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l115 lab=b_n}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l116 lab=ngate}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1250 0 0 {name=MBN1C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l119 lab=in_n}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l120 lab=ncasc}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l121 lab=b_n}
C {devices/lab_pin.sym} 520 1250 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MBN2C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1220 0 1 {name=l123 lab=in_n}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l124 lab=ncasc}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l125 lab=b_n}
C {devices/lab_pin.sym} 820 1250 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1250 0 0 {name=MAN W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l127 lab=reg_n}
C {devices/lab_pin.sym} 1080 1250 0 0 {name=l128 lab=in_n}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1120 1250 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1250 0 0 {name=MLN W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1280 0 1 {name=l131 lab=reg_n}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l132 lab=pgate}
C {devices/lab_pin.sym} 1420 1220 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1250 0 0 {name=CREGN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1220 0 0 {name=l135 lab=reg_n}
C {devices/lab_pin.sym} 1700 1280 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1500 0 0 {name=MCN W=10 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l137 lab=o_n}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l138 lab=reg_n}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l139 lab=in_n}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1500 0 0 {name=MXN1 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l141 lab=x_n}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l142 lab=pgate}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MXN2 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l145 lab=x_n}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l146 lab=pgate}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1500 0 0 {name=MXN1C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 1530 0 1 {name=l149 lab=o_n}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l150 lab=isnk_b}
C {devices/lab_pin.sym} 1120 1470 0 1 {name=l151 lab=x_n}
C {devices/lab_pin.sym} 1120 1500 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MXN2C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l153 lab=o_n}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l154 lab=isnk_b}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l155 lab=x_n}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 1500 0 0 {name=MSN W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l157 lab=o_n}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l158 lab=p1s}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l159 lab=out_n}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 1750 0 0 {name=MDN W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1720 0 1 {name=l161 lab=o_n}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l162 lab=p1s_b}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l163 lab=dump}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2250 0 0 {name=MBP3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2220 0 1 {name=l901 lab=b_p}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l902 lab=ngate}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l903 lab=vss}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l904 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=MBP3C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l905 lab=in_p}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l906 lab=ncasc}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l907 lab=b_p}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l908 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2250 0 0 {name=MXP3 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l909 lab=x_p}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l910 lab=pgate}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l911 lab=vdd}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l912 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2250 0 0 {name=MXP3C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2280 0 1 {name=l913 lab=o_p}
C {devices/lab_pin.sym} 1080 2250 0 0 {name=l914 lab=isnk_b}
C {devices/lab_pin.sym} 1120 2220 0 1 {name=l915 lab=x_p}
C {devices/lab_pin.sym} 1120 2250 0 1 {name=l916 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2250 0 0 {name=MPU3 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 2280 0 1 {name=l917 lab=pu}
C {devices/lab_pin.sym} 1380 2250 0 0 {name=l918 lab=pgate}
C {devices/lab_pin.sym} 1420 2220 0 1 {name=l919 lab=vdd}
C {devices/lab_pin.sym} 1420 2250 0 1 {name=l920 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2250 0 0 {name=MPU3C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 2280 0 1 {name=l921 lab=dump}
C {devices/lab_pin.sym} 1680 2250 0 0 {name=l922 lab=isnk_b}
C {devices/lab_pin.sym} 1720 2220 0 1 {name=l923 lab=pu}
C {devices/lab_pin.sym} 1720 2250 0 1 {name=l924 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2500 0 0 {name=MBN3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l925 lab=b_n}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l926 lab=ngate}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l927 lab=vss}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l928 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=MBN3C W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 2470 0 1 {name=l929 lab=in_n}
C {devices/lab_pin.sym} 480 2500 0 0 {name=l930 lab=ncasc}
C {devices/lab_pin.sym} 520 2530 0 1 {name=l931 lab=b_n}
C {devices/lab_pin.sym} 520 2500 0 1 {name=l932 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2500 0 0 {name=MXN3 W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l933 lab=x_n}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l934 lab=pgate}
C {devices/lab_pin.sym} 820 2470 0 1 {name=l935 lab=vdd}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l936 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2500 0 0 {name=MXN3C W=16 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 2530 0 1 {name=l937 lab=o_n}
C {devices/lab_pin.sym} 1080 2500 0 0 {name=l938 lab=isnk_b}
C {devices/lab_pin.sym} 1120 2470 0 1 {name=l939 lab=x_n}
C {devices/lab_pin.sym} 1120 2500 0 1 {name=l940 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 2500 0 0 {name=RINP2 W=1 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 2470 0 0 {name=l941 lab=vin}
C {devices/lab_pin.sym} 1400 2530 0 0 {name=l942 lab=in_p}
C {devices/lab_pin.sym} 1380 2500 0 0 {name=l943 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 2500 0 0 {name=RINN2 W=1 L=91.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 2470 0 0 {name=l944 lab=vin_ref}
C {devices/lab_pin.sym} 1700 2530 0 0 {name=l945 lab=in_n}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l946 lab=vss}
