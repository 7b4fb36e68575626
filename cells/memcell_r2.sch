v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1P W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=spp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {source J, gate from the CMFB} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2P W=48 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=spp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {cascode of the source} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MCP W=15 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {regulated cascode, copies share its gate} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MMP W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {memory, L = 4 for copy matching, 40 wide for the drain window hot} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MAP W=3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {regulation input, its Vgs sets the memory drain} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MBP W=4.8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {fold source, 0.2 J} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MFP W=2.4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {folded common gate, pulls the cascode gate up with 0.1 J} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MSP W=2.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode gate sink, 0.1 J} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 400 0 0 {name=MWP W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {native switch for overdrive at slow_cold} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 400 0 0 {name=MDP W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l37 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 320 430 0 0 {name=l39 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {dummy, half of the switch} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CGP model=cap_mim_m3_1 W=cmim_w L=cmim_w MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l41 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 600 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {sized by position for equal tau at the slow and hot crossing} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MP1N W=24 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l44 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 430 0 0 {name=l45 sig_type=std_logic lab=spn}
C {devices/lab_pin.sym} 920 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP2N W=48 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 sig_type=std_logic lab=spn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MCN W=15 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l51 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 280 600 0 0 {name=l52 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 320 600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MMN W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l56 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MAN W=3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 570 0 0 {name=l59 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l60 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 920 630 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MBN W=4.8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MFN W=2.4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l67 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l68 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 320 830 0 0 {name=l69 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 320 800 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MSN W=2.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 0 {name=l71 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 580 800 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 800 0 0 {name=MWN W=1 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 0 {name=l75 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 880 800 0 0 {name=l76 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 920 830 0 0 {name=l77 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 920 800 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1000 0 0 {name=MDN W=0.5 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l80 sig_type=std_logic lab=phi_b}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l81 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CGN model=cap_mim_m3_1 W=cmim_w L=cmim_w MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l83 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MCMP W=1.25 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 0 {name=l85 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l86 sig_type=std_logic lab=io_p}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l88 sig_type=std_logic lab=vss}
T {CM sense, an eighth of the memory} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MCMN W=1.25 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 970 0 0 {name=l89 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l90 sig_type=std_logic lab=io_n}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MCMS W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {sense mirror} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MCMM W=6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l98 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MCMT W=7.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {J/16 for the diode plus the sensed 2J/8} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MCMD W=1.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {diode, a sixteenth of MP1, CM loop gain 4} 960 1180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=io_p}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=io_n}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=gate_p}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=gate_n}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=cascode_p}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=cascode_n}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 140 0 0 {name=p8 lab=phi}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=phi_b}
C {devices/ipin.sym} -400 180 0 0 {name=p10 lab=vref}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -400 220 0 0 {name=p12 lab=vbp}
C {devices/ipin.sym} -400 240 0 0 {name=p13 lab=vbpc}
C {devices/ipin.sym} -400 260 0 0 {name=p14 lab=vbf}
C {devices/iopin.sym} -400 280 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CCP model=cap_mim_m3_1 W=ccas_w L=ccas_w MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l901 sig_type=std_logic lab=cascode_p}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l902 sig_type=std_logic lab=vss}
T {slows the regulation loop of a cell without copies on its cascode gate, sized by position} 1460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CCN model=cap_mim_m3_1 W=ccas_w L=ccas_w MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l903 sig_type=std_logic lab=cascode_n}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l904 sig_type=std_logic lab=vss}
