v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VCN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=SEL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=IN}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=OUT}
T {The steering pair doubles as the segment's cascode: its gates swing between VSSA and VCN, so the source node IN stays at VCN minus one Vgs in either state.} -300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MOUT L=0.5 W=6.4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMOUTd lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=lMOUTg lab=GO}
C {lab_pin.sym} 20 30 0 1 {name=lMOUTs lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=lMOUTb lab=VSSA}
T {sized for 1.6 uA, L=0.5 keeps leakage low} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDUMP L=0.5 W=6.4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMDUMPd lab=VDDA}
C {lab_pin.sym} 180 0 0 0 {name=lMDUMPg lab=GD}
C {lab_pin.sym} 220 30 0 1 {name=lMDUMPs lab=IN}
C {lab_pin.sym} 220 0 0 1 {name=lMDUMPb lab=VSSA}
T {matches MOUT} 180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=lMP2d lab=GO}
C {lab_pin.sym} 580 -200 0 0 {name=lMP2g lab=GD}
C {lab_pin.sym} 620 -230 0 1 {name=lMP2s lab=VCN}
C {lab_pin.sym} 620 -200 0 1 {name=lMP2b lab=VCN}
T {drivers swing VSSA to VCN, GO follows GD} 580 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMN2d lab=GO}
C {lab_pin.sym} 580 0 0 0 {name=lMN2g lab=GD}
C {lab_pin.sym} 620 30 0 1 {name=lMN2s lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=lMN2b lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=lMP3d lab=GD}
C {lab_pin.sym} 780 -200 0 0 {name=lMP3g lab=SEL}
C {lab_pin.sym} 820 -230 0 1 {name=lMP3s lab=VCN}
C {lab_pin.sym} 820 -200 0 1 {name=lMP3b lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMN3d lab=GD}
C {lab_pin.sym} 780 0 0 0 {name=lMN3g lab=SEL}
C {lab_pin.sym} 820 30 0 1 {name=lMN3s lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=lMN3b lab=VSSA}
