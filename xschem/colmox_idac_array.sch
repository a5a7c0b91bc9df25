v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit source: one 0.62 x 9.92 um finger carries 100 nA at VGN. W/L stays 1/16 as in the bias cell's copies, so VGN does not move. This is the largest area that keeps the drawn array's gate line under 10 pF (9.8 pF extracted), and it spreads by 2.65 % at tt and 3.03 % at ss_cold. Each device is one instance with nf unit fingers, so ratios hold and mismatch follows area.} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSSA}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VGN}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=T0}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=T1}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=T2}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=T3}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=T4}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=T5}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=T6}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=T7}
C {iopin.sym} -300 0 0 0 {name=p11 lab=T8}
C {iopin.sym} -300 20 0 0 {name=p12 lab=T9}
C {iopin.sym} -300 40 0 0 {name=p13 lab=T10}
C {iopin.sym} -300 60 0 0 {name=p14 lab=T11}
C {iopin.sym} -300 80 0 0 {name=p15 lab=T12}
C {iopin.sym} -300 100 0 0 {name=p16 lab=T13}
C {iopin.sym} -300 120 0 0 {name=p17 lab=T14}
C {iopin.sym} -300 140 0 0 {name=p18 lab=B3}
C {iopin.sym} -300 160 0 0 {name=p19 lab=B2}
C {iopin.sym} -300 180 0 0 {name=p20 lab=B1}
C {iopin.sym} -300 200 0 0 {name=p21 lab=B0}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=9.92 W=6.2 nf=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMREFd lab=VGN}
C {lab_pin.sym} -20 0 0 0 {name=lMREFg lab=VGN}
C {lab_pin.sym} 20 30 0 1 {name=lMREFs lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=lMREFb lab=VSSA}
T {10 units: IBIAS sets 1 uA} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT0 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lMT0d lab=T0}
C {lab_pin.sym} 180 0 0 0 {name=lMT0g lab=VGN}
C {lab_pin.sym} 220 30 0 1 {name=lMT0s lab=VSSA}
C {lab_pin.sym} 220 0 0 1 {name=lMT0b lab=VSSA}
T {16 units, 1.6 uA segment} 180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT1 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lMT1d lab=T1}
C {lab_pin.sym} 380 0 0 0 {name=lMT1g lab=VGN}
C {lab_pin.sym} 420 30 0 1 {name=lMT1s lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=lMT1b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT2 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMT2d lab=T2}
C {lab_pin.sym} 580 0 0 0 {name=lMT2g lab=VGN}
C {lab_pin.sym} 620 30 0 1 {name=lMT2s lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=lMT2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT3 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lMT3d lab=T3}
C {lab_pin.sym} 780 0 0 0 {name=lMT3g lab=VGN}
C {lab_pin.sym} 820 30 0 1 {name=lMT3s lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=lMT3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MT4 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lMT4d lab=T4}
C {lab_pin.sym} 980 0 0 0 {name=lMT4g lab=VGN}
C {lab_pin.sym} 1020 30 0 1 {name=lMT4s lab=VSSA}
C {lab_pin.sym} 1020 0 0 1 {name=lMT4b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT5 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMT5d lab=T5}
C {lab_pin.sym} 1180 0 0 0 {name=lMT5g lab=VGN}
C {lab_pin.sym} 1220 30 0 1 {name=lMT5s lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=lMT5b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT6 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=lMT6d lab=T6}
C {lab_pin.sym} 1380 0 0 0 {name=lMT6g lab=VGN}
C {lab_pin.sym} 1420 30 0 1 {name=lMT6s lab=VSSA}
C {lab_pin.sym} 1420 0 0 1 {name=lMT6b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MT7 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=lMT7d lab=T7}
C {lab_pin.sym} 1580 0 0 0 {name=lMT7g lab=VGN}
C {lab_pin.sym} 1620 30 0 1 {name=lMT7s lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=lMT7b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MT8 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMT8d lab=T8}
C {lab_pin.sym} 1780 0 0 0 {name=lMT8g lab=VGN}
C {lab_pin.sym} 1820 30 0 1 {name=lMT8s lab=VSSA}
C {lab_pin.sym} 1820 0 0 1 {name=lMT8b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MT9 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lMT9d lab=T9}
C {lab_pin.sym} 1980 0 0 0 {name=lMT9g lab=VGN}
C {lab_pin.sym} 2020 30 0 1 {name=lMT9s lab=VSSA}
C {lab_pin.sym} 2020 0 0 1 {name=lMT9b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MT10 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMT10d lab=T10}
C {lab_pin.sym} 2180 0 0 0 {name=lMT10g lab=VGN}
C {lab_pin.sym} 2220 30 0 1 {name=lMT10s lab=VSSA}
C {lab_pin.sym} 2220 0 0 1 {name=lMT10b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MT11 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=lMT11d lab=T11}
C {lab_pin.sym} 2380 0 0 0 {name=lMT11g lab=VGN}
C {lab_pin.sym} 2420 30 0 1 {name=lMT11s lab=VSSA}
C {lab_pin.sym} 2420 0 0 1 {name=lMT11b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MT12 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=lMT12d lab=T12}
C {lab_pin.sym} 2580 0 0 0 {name=lMT12g lab=VGN}
C {lab_pin.sym} 2620 30 0 1 {name=lMT12s lab=VSSA}
C {lab_pin.sym} 2620 0 0 1 {name=lMT12b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MT13 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=lMT13d lab=T13}
C {lab_pin.sym} 2780 0 0 0 {name=lMT13g lab=VGN}
C {lab_pin.sym} 2820 30 0 1 {name=lMT13s lab=VSSA}
C {lab_pin.sym} 2820 0 0 1 {name=lMT13b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MT14 L=9.92 W=9.92 nf=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=lMT14d lab=T14}
C {lab_pin.sym} 2980 0 0 0 {name=lMT14g lab=VGN}
C {lab_pin.sym} 3020 30 0 1 {name=lMT14s lab=VSSA}
C {lab_pin.sym} 3020 0 0 1 {name=lMT14b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MB3 L=9.92 W=4.96 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lMB3d lab=B3}
C {lab_pin.sym} 3180 0 0 0 {name=lMB3g lab=VGN}
C {lab_pin.sym} 3220 30 0 1 {name=lMB3s lab=VSSA}
C {lab_pin.sym} 3220 0 0 1 {name=lMB3b lab=VSSA}
T {8 units} 3180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MB2 L=9.92 W=2.48 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMB2d lab=B2}
C {lab_pin.sym} 3380 0 0 0 {name=lMB2g lab=VGN}
C {lab_pin.sym} 3420 30 0 1 {name=lMB2s lab=VSSA}
C {lab_pin.sym} 3420 0 0 1 {name=lMB2b lab=VSSA}
T {4 units} 3380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MB1 L=9.92 W=1.24 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=lMB1d lab=B1}
C {lab_pin.sym} 3580 0 0 0 {name=lMB1g lab=VGN}
C {lab_pin.sym} 3620 30 0 1 {name=lMB1s lab=VSSA}
C {lab_pin.sym} 3620 0 0 1 {name=lMB1b lab=VSSA}
T {2 units} 3580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=MB0 L=9.92 W=0.62 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=lMB0d lab=B0}
C {lab_pin.sym} 3780 0 0 0 {name=lMB0g lab=VGN}
C {lab_pin.sym} 3820 30 0 1 {name=lMB0s lab=VSSA}
C {lab_pin.sym} 3820 0 0 1 {name=lMB0b lab=VSSA}
T {1 unit, the LSB} 3780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MDUM L=9.92 W=64.48 nf=104 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=lMDUMd lab=VSSA}
C {lab_pin.sym} 3980 0 0 0 {name=lMDUMg lab=VSSA}
C {lab_pin.sym} 4020 30 0 1 {name=lMDUMs lab=VSSA}
C {lab_pin.sym} 4020 0 0 1 {name=lMDUMb lab=VSSA}
T {104 dummies: the ring and 8 spare grid cells} 3980 40 0 0 0.2 0.2 {}
