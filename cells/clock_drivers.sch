v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=p1m_i}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=p1m_drive}
T {smallest, drives one inv_6} -80 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 200 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=p1m_drive}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=p1m}
T {120 fF, rise under 0.5 ns at slow_cold} 120 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l5 lab=p1m}
C {devices/lab_pin.sym} 440 0 0 1 {name=l6 lab=p1m_b}
T {60 fF, fed from p1m so it rises after p1m falls} 320 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 300 0 0 {name=l7 lab=p2m_i}
C {devices/lab_pin.sym} 40 300 0 1 {name=l8 lab=p2m_drive}
T {smallest, drives one inv_6} -80 360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_6.sym} 200 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 300 0 0 {name=l9 lab=p2m_drive}
C {devices/lab_pin.sym} 240 300 0 1 {name=l10 lab=p2m}
T {120 fF, rise under 0.5 ns at slow_cold} 120 360 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 300 0 0 {name=l11 lab=p2m}
C {devices/lab_pin.sym} 440 300 0 1 {name=l12 lab=p2m_b}
T {60 fF, fed from p2m so it rises after p2m falls} 320 360 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_1.sym} 0 600 0 0 {name=x7 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 560 0 0 {name=l13 lab=p1s_i}
C {devices/lab_pin.sym} -80 600 0 0 {name=l14 lab=p2m_b}
C {devices/lab_pin.sym} -80 640 0 0 {name=l15 lab=p1s_b}
C {devices/lab_pin.sym} 80 600 0 1 {name=l16 lab=p1s_drive}
T {gate load only} -80 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 200 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 600 0 0 {name=l17 lab=p1s_drive}
C {devices/lab_pin.sym} 240 600 0 1 {name=l18 lab=p1s}
T {with x9, 170 fF at 0.45 ns} 120 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 750 0 0 {name=x9 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 750 0 0 {name=l19 lab=p1s_drive}
C {devices/lab_pin.sym} 240 750 0 1 {name=l20 lab=p1s}
T {ninth finger for x8} 120 810 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 400 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 560 0 0 {name=l21 lab=p1s_i}
C {devices/lab_pin.sym} 340 600 0 0 {name=l22 lab=p2m_b}
C {devices/lab_pin.sym} 340 640 0 0 {name=l23 lab=p1s}
C {devices/lab_pin.sym} 460 600 0 1 {name=l24 lab=p1s_b_drive}
T {gate load only} 320 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 600 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 600 0 0 {name=l25 lab=p1s_b_drive}
C {devices/lab_pin.sym} 640 600 0 1 {name=l26 lab=p1s_b}
T {with x12, 170 fF at 0.45 ns} 520 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 750 0 0 {name=x12 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 750 0 0 {name=l27 lab=p1s_b_drive}
C {devices/lab_pin.sym} 640 750 0 1 {name=l28 lab=p1s_b}
T {ninth finger for x11} 520 810 0 0 0.2 0.2 {}
C {sky130_stdcells/a21boi_1.sym} 0 900 0 0 {name=x13 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -80 860 0 0 {name=l29 lab=p2s_i}
C {devices/lab_pin.sym} -80 900 0 0 {name=l30 lab=p1m_b}
C {devices/lab_pin.sym} -80 940 0 0 {name=l31 lab=p2s_b}
C {devices/lab_pin.sym} 80 900 0 1 {name=l32 lab=p2s_drive}
T {gate load only} -80 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 200 900 0 0 {name=x14 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 900 0 0 {name=l33 lab=p2s_drive}
C {devices/lab_pin.sym} 240 900 0 1 {name=l34 lab=p2s}
T {with x15, 100 fF at 0.46 ns} 120 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1050 0 0 {name=x15 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1050 0 0 {name=l35 lab=p2s_drive}
C {devices/lab_pin.sym} 240 1050 0 1 {name=l36 lab=p2s}
T {fifth finger for x14} 120 1110 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 400 900 0 0 {name=x16 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 860 0 0 {name=l37 lab=p2s_i}
C {devices/lab_pin.sym} 340 900 0 0 {name=l38 lab=p1m_b}
C {devices/lab_pin.sym} 340 940 0 0 {name=l39 lab=p2s}
C {devices/lab_pin.sym} 460 900 0 1 {name=l40 lab=p2s_b_drive}
T {gate load only} 320 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 600 900 0 0 {name=x17 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 900 0 0 {name=l41 lab=p2s_b_drive}
C {devices/lab_pin.sym} 640 900 0 1 {name=l42 lab=p2s_b}
T {with x18, 100 fF at 0.45 ns} 520 960 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 600 1050 0 0 {name=x18 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l43 lab=p2s_b_drive}
C {devices/lab_pin.sym} 640 1050 0 1 {name=l44 lab=p2s_b}
T {fifth finger for x17} 520 1110 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1200 0 0 {name=x19 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l45 lab=latch_i}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l46 lab=p1m_b}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l47 lab=latch_drive}
T {gate load only} -80 1260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 200 1200 0 0 {name=x20 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1200 0 0 {name=l48 lab=latch_drive}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l49 lab=latch}
T {with x21, 40 fF and latch_b input} 120 1260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1350 0 0 {name=x21 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 160 1350 0 0 {name=l50 lab=latch_drive}
C {devices/lab_pin.sym} 240 1350 0 1 {name=l51 lab=latch}
T {third finger for x20} 120 1410 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 1200 0 0 {name=x22 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l52 lab=latch}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l53 lab=latch_b}
T {40 fF at 0.44 ns} 320 1260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=p1m_i}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=p2m_i}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=p1s_i}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=p2s_i}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=latch_i}
C {devices/opin.sym} -400 100 0 0 {name=p6 lab=p1m}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=p1m_b}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=p2m}
C {devices/opin.sym} -400 160 0 0 {name=p9 lab=p2m_b}
C {devices/opin.sym} -400 180 0 0 {name=p10 lab=p1s}
C {devices/opin.sym} -400 200 0 0 {name=p11 lab=p1s_b}
C {devices/opin.sym} -400 220 0 0 {name=p12 lab=p2s}
C {devices/opin.sym} -400 240 0 0 {name=p13 lab=p2s_b}
C {devices/opin.sym} -400 260 0 0 {name=p14 lab=latch}
C {devices/opin.sym} -400 280 0 0 {name=p15 lab=latch_b}
C {devices/iopin.sym} -400 300 0 0 {name=p16 lab=vddd}
C {devices/iopin.sym} -400 320 0 0 {name=p17 lab=vss}
