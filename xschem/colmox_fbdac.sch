v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VGN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VGP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SRC_OUT}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=SRC_DUMP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=SNK_OUT}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=SNK_DUMP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=OUT}
T {Each current is steered by a pair that doubles as its cascode. The on gate sits at a bias level, so the common node (XP, XN) holds still whichever way the current goes.} -400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MSRC L=20 W=30 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=lMSRCd lab=XP}
C {lab_pin.sym} -20 -200 0 0 {name=lMSRCg lab=VGP}
C {lab_pin.sym} 20 -230 0 1 {name=lMSRCs lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=lMSRCb lab=VDDA}
T {2 uA: 8 of the bias mirror's 32 fingers. The lvt Vth mismatch is nearly twice pfet_01v8's, so matching comes from strong inversion (0.26 V overdrive at tt, 0.21 V at ss_cold) at L = 20 um, the longest lvt bin} -20 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPO L=0.5 W=8 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=lMPOd lab=OUT}
C {lab_pin.sym} 180 -200 0 0 {name=lMPOg lab=SRC_OUT}
C {lab_pin.sym} 220 -230 0 1 {name=lMPOs lab=XP}
C {lab_pin.sym} 220 -200 0 1 {name=lMPOb lab=VDDA}
T {a quarter of the bias replica, equal density} 180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPD L=0.5 W=8 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=lMPDd lab=VSSA}
C {lab_pin.sym} 380 -200 0 0 {name=lMPDg lab=SRC_DUMP}
C {lab_pin.sym} 420 -230 0 1 {name=lMPDs lab=XP}
C {lab_pin.sym} 420 -200 0 1 {name=lMPDb lab=VDDA}
T {matches MPO} 380 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSNK L=9.92 W=0.62 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMSNKd lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=lMSNKg lab=VGN}
C {lab_pin.sym} 20 230 0 1 {name=lMSNKs lab=VSSA}
C {lab_pin.sym} 20 200 0 1 {name=lMSNKb lab=VSSA}
T {20 IDAC unit fingers, repeated as the array has them: 2 uA at every corner} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNO L=0.5 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=lMNOd lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=lMNOg lab=SNK_OUT}
C {lab_pin.sym} 220 230 0 1 {name=lMNOs lab=XN}
C {lab_pin.sym} 220 200 0 1 {name=lMNOb lab=VSSA}
T {twice the bias replica, equal density} 180 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MND L=0.5 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lMNDd lab=VDDA}
C {lab_pin.sym} 380 200 0 0 {name=lMNDg lab=SNK_DUMP}
C {lab_pin.sym} 420 230 0 1 {name=lMNDs lab=XN}
C {lab_pin.sym} 420 200 0 1 {name=lMNDb lab=VSSA}
T {matches MNO} 380 240 0 0 0.2 0.2 {}
