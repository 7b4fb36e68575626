v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1P W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {source J2 = 24 uA, a quarter of memcell_r1} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2P W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, quarter width} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MCP W=5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {regulated cascode, quarter width} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MAP W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {regulation amplifier kept full size, so xp equals memcell_r1's} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MLP W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {amplifier load, 2 uA} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MMP W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {memory device, quarter width, same density and gm/J} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 200 0 0 {name=MSP W=0.84 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {native switch, twice the least width so the dummy can be half} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 200 0 0 {name=MDP W=0.42 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {dummy, half of MSP at the least width} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CGP model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.74 pF, a quarter, so tau matches memcell_r1} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MP1N W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {as MP1P} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MP2N W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 430 0 0 {name=l39 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {as MP2P} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MCN W=5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l43 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 880 400 0 0 {name=l44 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 920 430 0 0 {name=l45 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 920 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {as MCP} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MAN W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {as MAP} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MLN W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 630 0 0 {name=l51 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 280 600 0 0 {name=l52 sig_type=std_logic lab=vbpa}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {as MLP} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MMN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l56 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as MMP} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 600 0 0 {name=MSN W=0.84 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l59 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l60 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 920 630 0 0 {name=l61 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {as MSP} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 800 0 0 {name=MDN W=0.42 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 sig_type=std_logic lab=vss}
T {as MDP} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CGN model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l67 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 300 830 0 0 {name=l68 sig_type=std_logic lab=vss}
T {as CGP} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MFP W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l70 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 620 830 0 0 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 800 0 0 {name=l72 sig_type=std_logic lab=vss}
T {CMFB sense, quarter of memcell_r1} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MFN W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l74 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 920 830 0 0 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {CMFB sense, other side} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MFR W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {CMFB reference side} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MFT W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
T {CMFB tail, 6 uA} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MFD W=3 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l86 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 970 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {diode, eighth of MP1P} 660 980 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=io_p}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=io_n}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=gate_p}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=gate_n}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=phi}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=phi_b}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=vref}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=vbpc}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=vbpa}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p12 lab=vss}
