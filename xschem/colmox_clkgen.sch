v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=PD}
C {opin.sym} -600 -320 0 0 {name=p5 lab=PHI1}
C {opin.sym} -600 -300 0 0 {name=p6 lab=PHI2}
C {sky130_stdcells/nand2b_1.sym} -200 0 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -260 -20 0 0 {name=l1 lab=PD}
C {lab_pin.sym} -260 20 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -140 0 0 1 {name=l3 lab=clock_bar}
T {CLK on B, the bottom NMOS, so nothing inside moves in power-down} -260 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 100 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 100 0 0 {name=l4 lab=clock_bar}
C {lab_pin.sym} 40 100 0 1 {name=l5 lab=clock}
T {non-overlap pair, feedback from the outputs} 200 -200 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 200 -100 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -120 0 0 {name=l6 lab=clock_bar}
C {lab_pin.sym} 140 -80 0 0 {name=l7 lab=phase2_late}
C {lab_pin.sym} 260 -100 0 1 {name=l8 lab=phase1_early}
C {sky130_stdcells/nor2_1.sym} 200 100 0 0 {name=x4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 80 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 140 120 0 0 {name=l10 lab=PHI1}
C {lab_pin.sym} 260 100 0 1 {name=l11 lab=phase2_early}
C {sky130_stdcells/inv_1.sym} 400 -100 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -100 0 0 {name=l12 lab=phase1_early}
C {lab_pin.sym} 440 -100 0 1 {name=l13 lab=phase1_bar}
C {sky130_stdcells/inv_1.sym} 600 -100 0 0 {name=x6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -100 0 0 {name=l14 lab=phase1_bar}
C {lab_pin.sym} 640 -100 0 1 {name=l15 lab=PHI1}
T {inv_1 drives about 10 fF} 540 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 100 0 0 {name=x7 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 100 0 0 {name=l16 lab=phase2_early}
C {lab_pin.sym} 440 100 0 1 {name=l17 lab=phase2_bar}
C {sky130_stdcells/inv_1.sym} 600 100 0 0 {name=x8 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 100 0 0 {name=l18 lab=phase2_bar}
C {lab_pin.sym} 640 100 0 1 {name=l19 lab=PHI2}
T {PD parks PHI1 low and PHI2 high} 200 220 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 800 100 0 0 {name=x9 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 100 0 0 {name=l20 lab=PHI2}
C {lab_pin.sym} 840 100 0 1 {name=l21 lab=phase2_mid}
C {sky130_stdcells/buf_1.sym} 1000 100 0 0 {name=x10 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 100 0 0 {name=l22 lab=phase2_mid}
C {lab_pin.sym} 1040 100 0 1 {name=l23 lab=phase2_late}
T {PHI1 waits for PHI2 and then two buffers more, so the retiming flop has closed before the comparator's outputs move.} 760 160 0 0 0.2 0.2 {}
