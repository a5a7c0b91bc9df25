v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=D7}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=D6}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=D5}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=D4}
C {opin.sym} -400 -280 0 0 {name=p7 lab=T0}
C {opin.sym} -400 -260 0 0 {name=p8 lab=T1}
C {opin.sym} -400 -240 0 0 {name=p9 lab=T2}
C {opin.sym} -400 -220 0 0 {name=p10 lab=T3}
C {opin.sym} -400 -200 0 0 {name=p11 lab=T4}
C {opin.sym} -400 -180 0 0 {name=p12 lab=T5}
C {opin.sym} -400 -160 0 0 {name=p13 lab=T6}
C {opin.sym} -400 -140 0 0 {name=p14 lab=T7}
C {opin.sym} -400 -120 0 0 {name=p15 lab=T8}
C {opin.sym} -400 -100 0 0 {name=p16 lab=T9}
C {opin.sym} -400 -80 0 0 {name=p17 lab=T10}
C {opin.sym} -400 -60 0 0 {name=p18 lab=T11}
C {opin.sym} -400 -40 0 0 {name=p19 lab=T12}
C {opin.sym} -400 -20 0 0 {name=p20 lab=T13}
C {opin.sym} -400 0 0 0 {name=p21 lab=T14}
T {Segment Tn is on while the code's upper nibble exceeds n.} -400 -500 0 0 0.3 0.3 {}
C {sky130_stdcells/or4_1.sym} 0 0 0 0 {name=x0 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -60 0 0 {name=lx0_A lab=D7}
C {lab_pin.sym} -60 -20 0 0 {name=lx0_B lab=D6}
C {lab_pin.sym} -60 20 0 0 {name=lx0_C lab=D5}
C {lab_pin.sym} -60 60 0 0 {name=lx0_D lab=D4}
C {lab_pin.sym} 60 0 0 0 {name=lx0_X lab=T0}
C {sky130_stdcells/or3_1.sym} 0 200 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 160 0 0 {name=lx1_A lab=D7}
C {lab_pin.sym} -60 200 0 0 {name=lx1_B lab=D6}
C {lab_pin.sym} -60 240 0 0 {name=lx1_C lab=D5}
C {lab_pin.sym} 60 200 0 0 {name=lx1_X lab=T1}
C {sky130_stdcells/a211o_1.sym} 0 400 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 340 0 0 {name=lx2_A1 lab=D5}
C {lab_pin.sym} -80 380 0 0 {name=lx2_A2 lab=D4}
C {lab_pin.sym} -80 420 0 0 {name=lx2_B1 lab=D7}
C {lab_pin.sym} -80 460 0 0 {name=lx2_C1 lab=D6}
C {lab_pin.sym} 80 400 0 0 {name=lx2_X lab=T2}
C {sky130_stdcells/or2_1.sym} 0 600 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=lx3_A lab=D7}
C {lab_pin.sym} -60 620 0 0 {name=lx3_B lab=D6}
C {lab_pin.sym} 60 600 0 0 {name=lx3_X lab=T3}
C {sky130_stdcells/or2_1.sym} 300 0 0 0 {name=x4a VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -20 0 0 {name=lx4a_A lab=D5}
C {lab_pin.sym} 240 20 0 0 {name=lx4a_B lab=D4}
C {lab_pin.sym} 360 0 0 0 {name=lx4a_X lab=LOW_ANY}
C {sky130_stdcells/a21o_1.sym} 300 200 0 0 {name=x4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 160 0 0 {name=lx4_A1 lab=D6}
C {lab_pin.sym} 220 200 0 0 {name=lx4_A2 lab=LOW_ANY}
C {lab_pin.sym} 220 240 0 0 {name=lx4_B1 lab=D7}
C {lab_pin.sym} 380 200 0 0 {name=lx4_X lab=T4}
C {sky130_stdcells/a21o_1.sym} 300 400 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 360 0 0 {name=lx5_A1 lab=D6}
C {lab_pin.sym} 220 400 0 0 {name=lx5_A2 lab=D5}
C {lab_pin.sym} 220 440 0 0 {name=lx5_B1 lab=D7}
C {lab_pin.sym} 380 400 0 0 {name=lx5_X lab=T5}
C {sky130_stdcells/a31o_1.sym} 300 600 0 0 {name=x6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 540 0 0 {name=lx6_A1 lab=D6}
C {lab_pin.sym} 220 580 0 0 {name=lx6_A2 lab=D5}
C {lab_pin.sym} 220 620 0 0 {name=lx6_A3 lab=D4}
C {lab_pin.sym} 220 660 0 0 {name=lx6_B1 lab=D7}
C {lab_pin.sym} 380 600 0 0 {name=lx6_X lab=T6}
C {sky130_stdcells/buf_1.sym} 600 0 0 0 {name=x7 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 0 0 0 {name=lx7_A lab=D7}
C {lab_pin.sym} 640 0 0 0 {name=lx7_X lab=T7}
C {sky130_stdcells/o31a_1.sym} 600 200 0 0 {name=x8 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 140 0 0 {name=lx8_A1 lab=D6}
C {lab_pin.sym} 520 180 0 0 {name=lx8_A2 lab=D5}
C {lab_pin.sym} 520 220 0 0 {name=lx8_A3 lab=D4}
C {lab_pin.sym} 520 260 0 0 {name=lx8_B1 lab=D7}
C {lab_pin.sym} 680 200 0 0 {name=lx8_X lab=T8}
C {sky130_stdcells/o21a_1.sym} 600 400 0 0 {name=x9 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 360 0 0 {name=lx9_A1 lab=D6}
C {lab_pin.sym} 520 400 0 0 {name=lx9_A2 lab=D5}
C {lab_pin.sym} 520 440 0 0 {name=lx9_B1 lab=D7}
C {lab_pin.sym} 680 400 0 0 {name=lx9_X lab=T9}
C {sky130_stdcells/a21o_1.sym} 600 600 0 0 {name=x10a VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 560 0 0 {name=lx10a_A1 lab=D5}
C {lab_pin.sym} 520 600 0 0 {name=lx10a_A2 lab=D4}
C {lab_pin.sym} 520 640 0 0 {name=lx10a_B1 lab=D6}
C {lab_pin.sym} 680 600 0 0 {name=lx10a_X lab=ABOVE_TWO}
C {sky130_stdcells/and2_1.sym} 900 0 0 0 {name=x10 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 -20 0 0 {name=lx10_A lab=D7}
C {lab_pin.sym} 840 20 0 0 {name=lx10_B lab=ABOVE_TWO}
C {lab_pin.sym} 960 0 0 0 {name=lx10_X lab=T10}
C {sky130_stdcells/and2_1.sym} 900 200 0 0 {name=x11 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 180 0 0 {name=lx11_A lab=D7}
C {lab_pin.sym} 840 220 0 0 {name=lx11_B lab=D6}
C {lab_pin.sym} 960 200 0 0 {name=lx11_X lab=T11}
C {sky130_stdcells/o211a_1.sym} 900 400 0 0 {name=x12 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 340 0 0 {name=lx12_A1 lab=D5}
C {lab_pin.sym} 820 380 0 0 {name=lx12_A2 lab=D4}
C {lab_pin.sym} 820 420 0 0 {name=lx12_B1 lab=D7}
C {lab_pin.sym} 820 460 0 0 {name=lx12_C1 lab=D6}
C {lab_pin.sym} 980 400 0 0 {name=lx12_X lab=T12}
C {sky130_stdcells/and3_1.sym} 900 600 0 0 {name=x13 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 560 0 0 {name=lx13_A lab=D7}
C {lab_pin.sym} 840 600 0 0 {name=lx13_B lab=D6}
C {lab_pin.sym} 840 640 0 0 {name=lx13_C lab=D5}
C {lab_pin.sym} 960 600 0 0 {name=lx13_X lab=T13}
C {sky130_stdcells/and4_1.sym} 1200 0 0 0 {name=x14 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -60 0 0 {name=lx14_A lab=D7}
C {lab_pin.sym} 1140 -20 0 0 {name=lx14_B lab=D6}
C {lab_pin.sym} 1140 20 0 0 {name=lx14_C lab=D5}
C {lab_pin.sym} 1140 60 0 0 {name=lx14_D lab=D4}
C {lab_pin.sym} 1260 0 0 0 {name=lx14_X lab=T14}
