v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PDB}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VGN}
T {IBIAS enters a long NMOS stack, and a 1:4 copy of it feeds the IDAC reference through a PMOS pair: 40 unit fingers at 100 nA, the array's 10 and 30 here, so that the reference's own spread halves. IBIAS keeps its stack biased in power-down, because it comes from the bench and not from VDDA. The copy's start still kicks that gate line, which only IBIAS restores, so the stack is narrow: at W = 12 um the IDAC current took 11 us to settle after PD fell. Both legs are cascoded, so each copy sees its diode's drain voltage.} -400 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN1 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lMIN1d lab=A}
C {lab_pin.sym} -20 300 0 0 {name=lMIN1g lab=IBIAS}
C {lab_pin.sym} 20 330 0 1 {name=lMIN1s lab=N1}
C {lab_pin.sym} 20 300 0 1 {name=lMIN1b lab=VSSA}
T {IBIAS diode, three in series: at a fixed current the match of a strong-inversion pair goes with L alone, and L = 20 um is the longest bin} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MIN2 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=lMIN2d lab=N1}
C {lab_pin.sym} -20 450 0 0 {name=lMIN2g lab=IBIAS}
C {lab_pin.sym} 20 480 0 1 {name=lMIN2s lab=N2}
C {lab_pin.sym} 20 450 0 1 {name=lMIN2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MIN3 L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lMIN3d lab=N2}
C {lab_pin.sym} -20 600 0 0 {name=lMIN3g lab=IBIAS}
C {lab_pin.sym} 20 630 0 1 {name=lMIN3s lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=lMIN3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MCI L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=lMCId lab=IBIAS}
C {lab_pin.sym} -20 150 0 0 {name=lMCIg lab=IBIAS}
C {lab_pin.sym} 20 180 0 1 {name=lMCIs lab=A}
C {lab_pin.sym} 20 150 0 1 {name=lMCIb lab=VSSA}
T {low Vt: its smaller Vgs leaves the stack 0.29 to 0.37 V of drain across the corners, so the cascodes need no bias of their own} -20 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MOUT1 L=20 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=lMOUT1d lab=B}
C {lab_pin.sym} 280 300 0 0 {name=lMOUT1g lab=IBIAS}
C {lab_pin.sym} 320 330 0 1 {name=lMOUT1s lab=M1}
C {lab_pin.sym} 320 300 0 1 {name=lMOUT1b lab=VSSA}
T {4 uA: the input stack repeated four times} 280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MOUT2 L=20 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=lMOUT2d lab=M1}
C {lab_pin.sym} 280 450 0 0 {name=lMOUT2g lab=IBIAS}
C {lab_pin.sym} 320 480 0 1 {name=lMOUT2s lab=M2}
C {lab_pin.sym} 320 450 0 1 {name=lMOUT2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MOUT3 L=20 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=lMOUT3d lab=M2}
C {lab_pin.sym} 280 600 0 0 {name=lMOUT3g lab=IBIAS}
C {lab_pin.sym} 320 630 0 1 {name=lMOUT3s lab=VSSA}
C {lab_pin.sym} 320 600 0 1 {name=lMOUT3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MCO L=4 W=4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=lMCOd lab=E}
C {lab_pin.sym} 280 150 0 0 {name=lMCOg lab=IBIAS}
C {lab_pin.sym} 320 180 0 1 {name=lMCOs lab=B}
C {lab_pin.sym} 320 150 0 1 {name=lMCOb lab=VSSA}
T {holds B at A, within 6 mV at every corner} 280 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSW L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lMSWd lab=VCASP}
C {lab_pin.sym} 280 0 0 0 {name=lMSWg lab=PDB}
C {lab_pin.sym} 320 30 0 1 {name=lMSWs lab=E}
C {lab_pin.sym} 320 0 0 1 {name=lMSWb lab=VSSA}
T {leg switch, open in power-down; B and E then fall to VSSA} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -450 0 0 {name=MPD1 L=20 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=lMPD1s lab=VDDA}
C {lab_pin.sym} 580 -450 0 0 {name=lMPD1g lab=VGR}
C {lab_pin.sym} 620 -420 0 1 {name=lMPD1d lab=P1}
C {lab_pin.sym} 620 -450 0 1 {name=lMPD1b lab=VDDA}
T {two in series at 4 uA, 0.5 V overdrive: about 0.14 % for the pair, with 13 pF on VGR. Low Vt leaves the NMOS leg its headroom at 1.62 V} 580 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MPD2 L=20 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=lMPD2s lab=P1}
C {lab_pin.sym} 580 -300 0 0 {name=lMPD2g lab=VGR}
C {lab_pin.sym} 620 -270 0 1 {name=lMPD2d lab=C}
C {lab_pin.sym} 620 -300 0 1 {name=lMPD2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MPCD L=2 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=lMPCDs lab=C}
C {lab_pin.sym} 580 -150 0 0 {name=lMPCDg lab=VCASP}
C {lab_pin.sym} 620 -120 0 1 {name=lMPCDd lab=VGR}
C {lab_pin.sym} 620 -150 0 1 {name=lMPCDb lab=VDDA}
T {cascode, gate RCAS below VGR, which keeps the pair saturated} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -450 0 0 {name=MPO1 L=20 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -480 0 1 {name=lMPO1s lab=VDDA}
C {lab_pin.sym} 880 -450 0 0 {name=lMPO1g lab=VGR}
C {lab_pin.sym} 920 -420 0 1 {name=lMPO1d lab=P2}
C {lab_pin.sym} 920 -450 0 1 {name=lMPO1b lab=VDDA}
T {4 uA into VGN's 40 reference fingers} 880 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MPO2 L=20 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=lMPO2s lab=P2}
C {lab_pin.sym} 880 -300 0 0 {name=lMPO2g lab=VGR}
C {lab_pin.sym} 920 -270 0 1 {name=lMPO2d lab=D}
C {lab_pin.sym} 920 -300 0 1 {name=lMPO2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MPCO L=2 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=lMPCOs lab=D}
C {lab_pin.sym} 880 -150 0 0 {name=lMPCOg lab=VCASP}
C {lab_pin.sym} 920 -120 0 1 {name=lMPCOd lab=VGN}
C {lab_pin.sym} 920 -150 0 1 {name=lMPCOb lab=VDDA}
T {holds D at C} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MREFX L=9.92 W=0.62 nf=1 mult=30 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lMREFXd lab=VGN}
C {lab_pin.sym} 1180 300 0 0 {name=lMREFXg lab=VGN}
C {lab_pin.sym} 1220 330 0 1 {name=lMREFXs lab=VSSA}
C {lab_pin.sym} 1220 300 0 1 {name=lMREFXb lab=VSSA}
T {30 IDAC unit fingers beside the array's 10-finger reference diode: 40 fingers at 100 nA halve the reference's spread} 1180 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=lMPUs lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=lMPUg lab=PDB}
C {lab_pin.sym} 1220 -270 0 1 {name=lMPUd lab=VGR}
C {lab_pin.sym} 1220 -300 0 1 {name=lMPUb lab=VDDA}
T {power-down: VGR to VDDA, both PMOS legs off} 1180 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RCAS W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lRCASp lab=VGR}
C {lab_pin.sym} 1200 30 0 0 {name=lRCASm lab=VCASP}
C {lab_pin.sym} 1180 0 0 0 {name=lRCASb lab=VSSA}
T {about 80 mV at 4 uA: the PMOS pair's extra drain margin} 1180 40 0 0 0.2 0.2 {}
