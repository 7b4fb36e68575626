v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/o211ai_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l1 lab=p1s}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 lab=p2m_i}
C {devices/lab_pin.sym} -80 20 0 0 {name=l3 lab=p1m_i}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=p2s_n}
C {devices/lab_pin.sym} 80 0 0 1 {name=l5 lab=p1m_drive}
T {falls with p1m_i; rises once p1s is on and p2s off; p2m_i only lets it rise in reset} -80 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 250 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 lab=p1m_drive}
C {devices/lab_pin.sym} 290 0 0 1 {name=l7 lab=p1m}
T {120 fF, rise under 0.5 ns at slow_cold} 170 80 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 450 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l8 lab=p1m}
C {devices/lab_pin.sym} 490 0 0 1 {name=l9 lab=p1m_b}
T {60 fF, fed from p1m so it rises after p1m falls} 370 80 0 0 0.2 0.2 {}
C {sky130_stdcells/o211ai_1.sym} 0 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 240 0 0 {name=l10 lab=p2s}
C {devices/lab_pin.sym} -80 280 0 0 {name=l11 lab=p1m_i}
C {devices/lab_pin.sym} -80 320 0 0 {name=l12 lab=p2m_i}
C {devices/lab_pin.sym} -80 360 0 0 {name=l13 lab=p1s_n}
C {devices/lab_pin.sym} 80 300 0 1 {name=l14 lab=p2m_drive}
T {falls with p2m_i; rises once p2s is on and p1s off; p1m_i only lets it rise in reset} -80 380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 250 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 300 0 0 {name=l15 lab=p2m_drive}
C {devices/lab_pin.sym} 290 300 0 1 {name=l16 lab=p2m}
T {120 fF, rise under 0.5 ns at slow_cold} 170 380 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 450 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 300 0 0 {name=l17 lab=p2m}
C {devices/lab_pin.sym} 490 300 0 1 {name=l18 lab=p2m_b}
T {60 fF, fed from p2m so it rises after p2m falls} 370 380 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_1.sym} 0 600 0 0 {name=x7 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 560 0 0 {name=l19 lab=p1s_i}
C {devices/lab_pin.sym} -80 600 0 0 {name=l20 lab=p1m}
C {devices/lab_pin.sym} -80 640 0 0 {name=l21 lab=p2m_b}
C {devices/lab_pin.sym} 80 600 0 1 {name=l22 lab=p1s_off}
T {low while p2m is off and p1s_i or p1m is high} -80 680 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 250 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 190 580 0 0 {name=l23 lab=p1s_off}
C {devices/lab_pin.sym} 190 620 0 0 {name=l24 lab=p1s_b}
C {devices/lab_pin.sym} 310 600 0 1 {name=l25 lab=p1s_drive}
T {p1s breaks only after p1s_b has made} 170 680 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 500 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 580 0 0 {name=l26 lab=p1s_off}
C {devices/lab_pin.sym} 440 620 0 0 {name=l27 lab=p1s_n}
C {devices/lab_pin.sym} 560 600 0 1 {name=l28 lab=p1s_b_drive}
T {p1s_b breaks only after p1s has made} 420 680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 750 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 600 0 0 {name=l29 lab=p1s}
C {devices/lab_pin.sym} 790 600 0 1 {name=l30 lab=p1s_n}
T {state of p1s at the gates, gate load only} 670 680 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 250 900 0 0 {name=x11 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 900 0 0 {name=l31 lab=p1s_drive}
C {devices/lab_pin.sym} 290 900 0 1 {name=l32 lab=p1s}
T {with the next, 170 fF at 0.45 ns} 170 980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 900 0 0 {name=x12 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 900 0 0 {name=l33 lab=p1s_drive}
C {devices/lab_pin.sym} 490 900 0 1 {name=l34 lab=p1s}
T {one more finger for the 8} 370 980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 650 900 0 0 {name=x13 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 900 0 0 {name=l35 lab=p1s_b_drive}
C {devices/lab_pin.sym} 690 900 0 1 {name=l36 lab=p1s_b}
T {with the next, 170 fF at 0.45 ns} 570 980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 850 900 0 0 {name=x14 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 900 0 0 {name=l37 lab=p1s_b_drive}
C {devices/lab_pin.sym} 890 900 0 1 {name=l38 lab=p1s_b}
T {one more finger for the 8} 770 980 0 0 0.2 0.2 {}
C {sky130_stdcells/o21ai_1.sym} 0 1200 0 0 {name=x15 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 1160 0 0 {name=l39 lab=p2s_i}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l40 lab=p2m}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l41 lab=p1m_b}
C {devices/lab_pin.sym} 80 1200 0 1 {name=l42 lab=p2s_off}
T {low while p1m is off and p2s_i or p2m is high} -80 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 250 1200 0 0 {name=x16 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 190 1180 0 0 {name=l43 lab=p2s_off}
C {devices/lab_pin.sym} 190 1220 0 0 {name=l44 lab=p2s_b}
C {devices/lab_pin.sym} 310 1200 0 1 {name=l45 lab=p2s_drive}
T {p2s breaks only after p2s_b has made} 170 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 500 1200 0 0 {name=x17 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 440 1180 0 0 {name=l46 lab=p2s_off}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l47 lab=p2s_n}
C {devices/lab_pin.sym} 560 1200 0 1 {name=l48 lab=p2s_b_drive}
T {p2s_b breaks only after p2s has made} 420 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 750 1200 0 0 {name=x18 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 1200 0 0 {name=l49 lab=p2s}
C {devices/lab_pin.sym} 790 1200 0 1 {name=l50 lab=p2s_n}
T {state of p2s at the gates, gate load only} 670 1280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 250 1500 0 0 {name=x19 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 210 1500 0 0 {name=l51 lab=p2s_drive}
C {devices/lab_pin.sym} 290 1500 0 1 {name=l52 lab=p2s}
T {with the next, 100 fF at 0.46 ns} 170 1580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 1500 0 0 {name=x20 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 1500 0 0 {name=l53 lab=p2s_drive}
C {devices/lab_pin.sym} 490 1500 0 1 {name=l54 lab=p2s}
T {one more finger for the 4} 370 1580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 650 1500 0 0 {name=x21 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 610 1500 0 0 {name=l55 lab=p2s_b_drive}
C {devices/lab_pin.sym} 690 1500 0 1 {name=l56 lab=p2s_b}
T {with the next, 100 fF at 0.46 ns} 570 1580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 850 1500 0 0 {name=x22 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 810 1500 0 0 {name=l57 lab=p2s_b_drive}
C {devices/lab_pin.sym} 890 1500 0 1 {name=l58 lab=p2s_b}
T {one more finger for the 4} 770 1580 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=x23 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 1800 0 0 {name=l59 lab=latch_i}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l60 lab=latch_drive}
T {gate load only} -80 1880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 1800 0 0 {name=x24 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1800 0 0 {name=l61 lab=latch_drive}
C {devices/lab_pin.sym} 240 1800 0 1 {name=l62 lab=latch}
T {with the next, 40 fF and the take and latch_b inputs} 120 1880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1800 0 0 {name=x25 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l63 lab=latch_drive}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l64 lab=latch}
T {third finger for the inv_2} 320 1880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 600 1800 0 0 {name=x26 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 1800 0 0 {name=l65 lab=latch}
C {devices/lab_pin.sym} 640 1800 0 1 {name=l66 lab=latch_b}
T {40 fF at 0.44 ns} 520 1880 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 2100 0 0 {name=x27 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 2080 0 0 {name=l67 lab=latch}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l68 lab=p1m_b}
C {devices/lab_pin.sym} 60 2100 0 1 {name=l69 lab=take_drive}
T {y1 takes the decision only once p1m is off at the gates} -80 2180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 2100 0 0 {name=x28 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 2100 0 0 {name=l70 lab=take_drive}
C {devices/lab_pin.sym} 240 2100 0 1 {name=l71 lab=take}
T {two gates of the y1 latch and routing} 120 2180 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2400 0 0 {name=x29 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 2400 0 0 {name=l72 lab=shift_i}
C {devices/lab_pin.sym} 40 2400 0 1 {name=l73 lab=shift_drive}
T {gate load only} -80 2480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 2400 0 0 {name=x30 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 2400 0 0 {name=l74 lab=shift_drive}
C {devices/lab_pin.sym} 240 2400 0 1 {name=l75 lab=shift}
T {clocked inverter of y2 and shift_b} 120 2480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 2400 0 0 {name=x31 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 2400 0 0 {name=l76 lab=shift}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l77 lab=shift_b}
T {clocked inverter of y2} 320 2480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=p1m_i}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=p2m_i}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=p1s_i}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=p2s_i}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=latch_i}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=shift_i}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=p1m}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=p1m_b}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=p2m}
C {devices/opin.sym} -400 180 0 0 {name=p10 lab=p2m_b}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=p1s}
C {devices/opin.sym} -400 220 0 0 {name=p12 lab=p1s_b}
C {devices/opin.sym} -400 240 0 0 {name=p13 lab=p2s}
C {devices/opin.sym} -400 260 0 0 {name=p14 lab=p2s_b}
C {devices/opin.sym} -400 280 0 0 {name=p15 lab=latch}
C {devices/opin.sym} -400 300 0 0 {name=p16 lab=latch_b}
C {devices/opin.sym} -400 320 0 0 {name=p17 lab=take}
C {devices/opin.sym} -400 340 0 0 {name=p18 lab=shift}
C {devices/opin.sym} -400 360 0 0 {name=p19 lab=shift_b}
C {devices/iopin.sym} -400 380 0 0 {name=p20 lab=vddd}
C {devices/iopin.sym} -400 400 0 0 {name=p21 lab=vss}
