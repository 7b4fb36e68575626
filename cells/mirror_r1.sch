v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MR0 W=15 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for every PMOS source, 1 uA/um at L = 2} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MR1 W=1.5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode gate, high density keeps the sources 0.3 V clear} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MR2 W=15 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {diode for the NMOS references} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MR2N W=7.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {vbn branch at 7.5 uA, same density as the sinks} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MND W=7.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {sink diode} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MR2R W=7.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {vref branch at 7.5 uA} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MRD W=3.125 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {memory density, vref is the memory Vgs at J} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MR3 W=1.1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {fold gate, keeps MB and MF clear of triode together} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR3N W=7.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {vbf branch at 7.5 uA} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MDP W=96 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l39 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {dump bias J, room for the copies' summed offsets} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MDN W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dump diode at memory density, so near the memory Vgs} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MK2PA W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l45 sig_type=std_logic lab=xk2p}
C {devices/lab_pin.sym} 880 400 0 0 {name=l46 sig_type=std_logic lab=ga_p}
C {devices/lab_pin.sym} 920 430 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {k2 copy of A1} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MK2PC W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=ca_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=xk2p}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MK2PP W=96 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 sig_type=std_logic lab=vcms_a}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 sig_type=std_logic lab=sk2p}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MK2PQ W=192 L=1 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 sig_type=std_logic lab=sk2p}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l59 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 600 0 0 {name=MSK2PO W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=MSK2PD W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 sig_type=std_logic lab=k2p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=p2s_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l67 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MK1PA W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l69 sig_type=std_logic lab=xk1p}
C {devices/lab_pin.sym} 280 800 0 0 {name=l70 sig_type=std_logic lab=gb_p}
C {devices/lab_pin.sym} 320 830 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {k1 copy of B1, two units} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MK1PB W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l73 sig_type=std_logic lab=xk1p}
C {devices/lab_pin.sym} 580 800 0 0 {name=l74 sig_type=std_logic lab=gb_p}
C {devices/lab_pin.sym} 620 830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MK1PCA W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=l77 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 880 800 0 0 {name=l78 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 920 830 0 0 {name=l79 sig_type=std_logic lab=xk1p}
C {devices/lab_pin.sym} 920 800 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MK1PCB W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l83 sig_type=std_logic lab=xk1p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MK1PP W=192 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l86 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l87 sig_type=std_logic lab=sk1p}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MK1PQ W=384 L=1 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l89 sig_type=std_logic lab=sk1p}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l90 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l91 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 1000 0 0 {name=MSK1PO W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 970 0 0 {name=l93 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l94 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l95 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1200 0 0 {name=MSK1PD W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=k1p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=p1s_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MK3P W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l101 sig_type=std_logic lab=xk3p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l102 sig_type=std_logic lab=gb_p}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {output copy, an eighth of B1} 360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MK3PC W=7.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 sig_type=std_logic lab=k3p}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 sig_type=std_logic lab=cb_p}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l107 sig_type=std_logic lab=xk3p}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MK3PP W=12 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l110 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l111 sig_type=std_logic lab=sk3p}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MK3PQ W=24 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l113 sig_type=std_logic lab=sk3p}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l114 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l115 sig_type=std_logic lab=k3p}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1400 0 0 {name=MSK3PO W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l117 sig_type=std_logic lab=k3p}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l118 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l119 sig_type=std_logic lab=o_p}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1400 0 0 {name=MSK3PD W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l121 sig_type=std_logic lab=k3p}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l122 sig_type=std_logic lab=p1s_b}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l123 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MK2NA W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l125 sig_type=std_logic lab=xk2n}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l126 sig_type=std_logic lab=ga_n}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MK2NC W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l129 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 sig_type=std_logic lab=ca_n}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l131 sig_type=std_logic lab=xk2n}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=MK2NP W=96 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l134 sig_type=std_logic lab=vcms_a}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l135 sig_type=std_logic lab=sk2n}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MK2NQ W=192 L=1 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l137 sig_type=std_logic lab=sk2n}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l138 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l139 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 1600 0 0 {name=MSK2NO W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l141 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l142 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l143 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1800 0 0 {name=MSK2ND W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l145 sig_type=std_logic lab=k2n}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=p2s_b}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l147 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MK1NA W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l149 sig_type=std_logic lab=xk1n}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l150 sig_type=std_logic lab=gb_n}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MK1NB W=40 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l153 sig_type=std_logic lab=xk1n}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l154 sig_type=std_logic lab=gb_n}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1800 0 0 {name=MK1NCA W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l157 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l158 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l159 sig_type=std_logic lab=xk1n}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MK1NCB W=60 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l161 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l162 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l163 sig_type=std_logic lab=xk1n}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2000 0 0 {name=MK1NP W=192 L=2 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l166 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l167 sig_type=std_logic lab=sk1n}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2000 0 0 {name=MK1NQ W=384 L=1 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l169 sig_type=std_logic lab=sk1n}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l170 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l171 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 2000 0 0 {name=MSK1NO W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l173 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l174 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l175 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2200 0 0 {name=MSK1ND W=8 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l177 sig_type=std_logic lab=k1n}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l178 sig_type=std_logic lab=p1s_b}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l179 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=MK3N W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l181 sig_type=std_logic lab=xk3n}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l182 sig_type=std_logic lab=gb_n}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2200 0 0 {name=MK3NC W=7.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l185 sig_type=std_logic lab=k3n}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l186 sig_type=std_logic lab=cb_n}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l187 sig_type=std_logic lab=xk3n}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2200 0 0 {name=MK3NP W=12 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l190 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l191 sig_type=std_logic lab=sk3n}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MK3NQ W=24 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l193 sig_type=std_logic lab=sk3n}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l194 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l195 sig_type=std_logic lab=k3n}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2400 0 0 {name=MSK3NO W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l197 sig_type=std_logic lab=k3n}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l198 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l199 sig_type=std_logic lab=o_n}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 2400 0 0 {name=MSK3ND W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l201 sig_type=std_logic lab=k3n}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l202 sig_type=std_logic lab=p1s_b}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l203 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 2400 0 0 {name=MHA1 W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l205 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l206 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l207 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l208 sig_type=std_logic lab=vss}
T {shorts A while both steering phases overlap} 960 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2600 0 0 {name=MHA2 W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l209 sig_type=std_logic lab=ha}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l210 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l211 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2600 0 0 {name=MHB1 W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l213 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l214 sig_type=std_logic lab=p1s}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l215 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 2600 0 0 {name=MHB2 W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l217 sig_type=std_logic lab=hb}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l218 sig_type=std_logic lab=p2s}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l219 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l220 sig_type=std_logic lab=vss}
T {Buffers of vcm_b and vcm_a for the copies' PMOS source gates, so that each holding cell's CMFB node carries only its own sources. Each is a five-transistor OTA in unity feedback; its offset and noise reach the copies as common mode, which the receiving cell's CMFB takes out.} 0 2720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MBBT W=48 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l221 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l222 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l224 sig_type=std_logic lab=vss}
T {tail 48 uA from vbn (1 uA/um at L = 2): 17 to 25 MHz of crossover into the k1 and k3 sources' 4.5 pF} 60 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 2800 0 0 {name=MBBI W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2770 0 0 {name=l225 sig_type=std_logic lab=mb_b}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l226 sig_type=std_logic lab=vcm_b}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l227 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l228 sig_type=std_logic lab=vss}
T {input on B1's vcm (0.82 V at slow_cold): lvt keeps the tail 0.23 V there; 48 um2 for offset} 360 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2800 0 0 {name=MBBF W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2770 0 0 {name=l229 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l230 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l231 sig_type=std_logic lab=tb_b}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l232 sig_type=std_logic lab=vss}
T {feedback input, the same as MBBI} 660 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2800 0 0 {name=MBBD W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2770 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l234 sig_type=std_logic lab=mb_b}
C {devices/lab_pin.sym} 920 2830 0 0 {name=l235 sig_type=std_logic lab=mb_b}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {diode load at 1 uA/um, the density of the cell's CMFB diode, so it sits at vcm and the output has no systematic offset} 960 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MBBM W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l238 sig_type=std_logic lab=mb_b}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l239 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {mirror load, drives the copies' source gates} 60 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 300 3000 0 0 {name=RFBB
W=0.5
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l241 sig_type=std_logic lab=vcms_b}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l242 sig_type=std_logic lab=fb_b}
T {feedback wire, a metal resistor so that a bench can open the loop for AC} 360 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MBAT W=48 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2970 0 0 {name=l243 sig_type=std_logic lab=ta_a}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l244 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 3030 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 3000 0 0 {name=l246 sig_type=std_logic lab=vss}
T {tail 48 uA, as MBBT: at 24 uA the buffer's 20 MHz crossover put a notch in A1's regulation loop at slow_cold (16 deg of margin)} 660 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 3000 0 0 {name=MBAI W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l247 sig_type=std_logic lab=ma_a}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l248 sig_type=std_logic lab=vcm_a}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l249 sig_type=std_logic lab=ta_a}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l250 sig_type=std_logic lab=vss}
T {input on A1's vcm, as MBBI} 960 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MBAF W=48 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l251 sig_type=std_logic lab=vcms_a}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l252 sig_type=std_logic lab=fb_a}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l253 sig_type=std_logic lab=ta_a}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l254 sig_type=std_logic lab=vss}
T {feedback input, the same as MBAI} 60 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3200 0 0 {name=MBAD W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l256 sig_type=std_logic lab=ma_a}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l257 sig_type=std_logic lab=ma_a}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {diode load at 1 uA/um, as MBBD} 360 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3200 0 0 {name=MBAM W=24 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 3170 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l260 sig_type=std_logic lab=ma_a}
C {devices/lab_pin.sym} 620 3230 0 0 {name=l261 sig_type=std_logic lab=vcms_a}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {mirror load, drives the k2 sources' gates} 660 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 900 3200 0 0 {name=RFBA
W=0.5
L=1
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 900 3170 0 0 {name=l263 sig_type=std_logic lab=vcms_a}
C {devices/lab_pin.sym} 900 3230 0 0 {name=l264 sig_type=std_logic lab=fb_a}
T {feedback wire, as RFBB} 960 3180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ga_p}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=ga_n}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=ca_p}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=ca_n}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=vcm_a}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=gb_p}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=gb_n}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=cb_p}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=cb_n}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=vcm_b}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=a_p}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=a_n}
C {devices/iopin.sym} -400 240 0 0 {name=p13 lab=b_p}
C {devices/iopin.sym} -400 260 0 0 {name=p14 lab=b_n}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=o_p}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=o_n}
C {devices/ipin.sym} -400 320 0 0 {name=p17 lab=p1s}
C {devices/ipin.sym} -400 340 0 0 {name=p18 lab=p1s_b}
C {devices/ipin.sym} -400 360 0 0 {name=p19 lab=p2s}
C {devices/ipin.sym} -400 380 0 0 {name=p20 lab=p2s_b}
C {devices/iopin.sym} -400 400 0 0 {name=p21 lab=ib0}
C {devices/iopin.sym} -400 420 0 0 {name=p22 lab=ib1}
C {devices/iopin.sym} -400 440 0 0 {name=p23 lab=ib2}
C {devices/iopin.sym} -400 460 0 0 {name=p24 lab=vbn}
C {devices/iopin.sym} -400 480 0 0 {name=p25 lab=vref}
C {devices/iopin.sym} -400 500 0 0 {name=p26 lab=vbf}
C {devices/iopin.sym} -400 520 0 0 {name=p27 lab=vdd}
C {devices/iopin.sym} -400 540 0 0 {name=p28 lab=vss}
