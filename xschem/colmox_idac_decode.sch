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
C {opin.sym} -400 -140 0 0 {name=p14 lab=T8}
C {opin.sym} -400 -120 0 0 {name=p15 lab=T9}
C {opin.sym} -400 -100 0 0 {name=p16 lab=T10}
C {opin.sym} -400 -80 0 0 {name=p17 lab=T11}
C {opin.sym} -400 -60 0 0 {name=p18 lab=T12}
C {opin.sym} -400 -40 0 0 {name=p19 lab=T13}
C {opin.sym} -400 -20 0 0 {name=p20 lab=T14}
T {Segment Tn is on while the code's upper nibble exceeds n. Segment 7 takes D7 itself.} -400 -500 0 0 0.3 0.3 {}
T {Every output is one inverting gate on the two-bit terms below, so the decoder holds 84 transistors.} -400 -470 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 0 0 0 {name=xua VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=lxua_A lab=D7}
C {lab_pin.sym} -60 20 0 0 {name=lxua_B lab=D6}
C {lab_pin.sym} 60 0 0 1 {name=lxua_Y lab=upper_any_n}
T {upper two bits, either set} -60 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=xul VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=lxul_A lab=D7}
C {lab_pin.sym} -60 220 0 0 {name=lxul_B lab=D6}
C {lab_pin.sym} 60 200 0 1 {name=lxul_Y lab=upper_all_n}
T {upper two bits, both set} -60 240 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 0 400 0 0 {name=xla VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 380 0 0 {name=lxla_A lab=D5}
C {lab_pin.sym} -60 420 0 0 {name=lxla_B lab=D4}
C {lab_pin.sym} 60 400 0 1 {name=lxla_Y lab=lower_any_n}
T {lower two bits, either set} -60 440 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 600 0 0 {name=xll VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=lxll_A lab=D5}
C {lab_pin.sym} -60 620 0 0 {name=lxll_B lab=D4}
C {lab_pin.sym} 60 600 0 1 {name=lxll_Y lab=lower_all_n}
T {lower two bits, both set} -60 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=xd7 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 800 0 0 {name=lxd7_A lab=D7}
C {lab_pin.sym} 40 800 0 1 {name=lxd7_Y lab=d7_n}
C {sky130_stdcells/inv_1.sym} 0 1000 0 0 {name=xd5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1000 0 0 {name=lxd5_A lab=D5}
C {lab_pin.sym} 40 1000 0 1 {name=lxd5_Y lab=d5_n}
C {sky130_stdcells/nand2_1.sym} 400 0 0 0 {name=x0 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -20 0 0 {name=lx0_A lab=upper_any_n}
C {lab_pin.sym} 340 20 0 0 {name=lx0_B lab=lower_any_n}
C {lab_pin.sym} 460 0 0 1 {name=lx0_Y lab=T0}
C {sky130_stdcells/nand2_1.sym} 400 200 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 180 0 0 {name=lx1_A lab=upper_any_n}
C {lab_pin.sym} 340 220 0 0 {name=lx1_B lab=d5_n}
C {lab_pin.sym} 460 200 0 1 {name=lx1_Y lab=T1}
C {sky130_stdcells/nand2_1.sym} 400 400 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 380 0 0 {name=lx2_A lab=upper_any_n}
C {lab_pin.sym} 340 420 0 0 {name=lx2_B lab=lower_all_n}
C {lab_pin.sym} 460 400 0 1 {name=lx2_Y lab=T2}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=lx3_A lab=upper_any_n}
C {lab_pin.sym} 440 600 0 1 {name=lx3_Y lab=T3}
C {sky130_stdcells/o21ai_1.sym} 400 800 0 0 {name=x4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 760 0 0 {name=lx4_A1 lab=upper_any_n}
C {lab_pin.sym} 320 800 0 0 {name=lx4_A2 lab=lower_any_n}
C {lab_pin.sym} 320 840 0 0 {name=lx4_B1 lab=d7_n}
C {lab_pin.sym} 480 800 0 1 {name=lx4_Y lab=T4}
C {sky130_stdcells/o21ai_1.sym} 400 1000 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 960 0 0 {name=lx5_A1 lab=upper_any_n}
C {lab_pin.sym} 320 1000 0 0 {name=lx5_A2 lab=d5_n}
C {lab_pin.sym} 320 1040 0 0 {name=lx5_B1 lab=d7_n}
C {lab_pin.sym} 480 1000 0 1 {name=lx5_Y lab=T5}
C {sky130_stdcells/o21ai_1.sym} 800 0 0 0 {name=x6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 -40 0 0 {name=lx6_A1 lab=upper_any_n}
C {lab_pin.sym} 720 0 0 0 {name=lx6_A2 lab=lower_all_n}
C {lab_pin.sym} 720 40 0 0 {name=lx6_B1 lab=d7_n}
C {lab_pin.sym} 880 0 0 1 {name=lx6_Y lab=T6}
C {sky130_stdcells/o21ai_1.sym} 800 200 0 0 {name=x8 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 160 0 0 {name=lx8_A1 lab=d7_n}
C {lab_pin.sym} 720 200 0 0 {name=lx8_A2 lab=lower_any_n}
C {lab_pin.sym} 720 240 0 0 {name=lx8_B1 lab=upper_all_n}
C {lab_pin.sym} 880 200 0 1 {name=lx8_Y lab=T8}
C {sky130_stdcells/o21ai_1.sym} 800 400 0 0 {name=x9 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 360 0 0 {name=lx9_A1 lab=d7_n}
C {lab_pin.sym} 720 400 0 0 {name=lx9_A2 lab=d5_n}
C {lab_pin.sym} 720 440 0 0 {name=lx9_B1 lab=upper_all_n}
C {lab_pin.sym} 880 400 0 1 {name=lx9_Y lab=T9}
C {sky130_stdcells/o21ai_1.sym} 800 600 0 0 {name=x10 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 560 0 0 {name=lx10_A1 lab=d7_n}
C {lab_pin.sym} 720 600 0 0 {name=lx10_A2 lab=lower_all_n}
C {lab_pin.sym} 720 640 0 0 {name=lx10_B1 lab=upper_all_n}
C {lab_pin.sym} 880 600 0 1 {name=lx10_Y lab=T10}
C {sky130_stdcells/inv_1.sym} 800 800 0 0 {name=x11 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 800 0 0 {name=lx11_A lab=upper_all_n}
C {lab_pin.sym} 840 800 0 1 {name=lx11_Y lab=T11}
C {sky130_stdcells/nor2_1.sym} 800 1000 0 0 {name=x12 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 980 0 0 {name=lx12_A lab=upper_all_n}
C {lab_pin.sym} 740 1020 0 0 {name=lx12_B lab=lower_any_n}
C {lab_pin.sym} 860 1000 0 1 {name=lx12_Y lab=T12}
C {sky130_stdcells/nor2_1.sym} 1200 0 0 0 {name=x13 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -20 0 0 {name=lx13_A lab=upper_all_n}
C {lab_pin.sym} 1140 20 0 0 {name=lx13_B lab=d5_n}
C {lab_pin.sym} 1260 0 0 1 {name=lx13_Y lab=T13}
C {sky130_stdcells/nor2_1.sym} 1200 200 0 0 {name=x14 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 180 0 0 {name=lx14_A lab=upper_all_n}
C {lab_pin.sym} 1140 220 0 0 {name=lx14_B lab=lower_all_n}
C {lab_pin.sym} 1260 200 0 1 {name=lx14_Y lab=T14}
