v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=TOP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=BOT}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=RST}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=RSTB}
T {28.72 um square, 1.667 pF each; 12 make 20 pF and 30 um is the generator's largest side} 1200 -10 0 0 0.2 0.2 {}
T {stacked over C1-C6; met4 plates on TOP shield the virtual ground, met3 and met5 on BOT} 1200 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 200 0 0 {name=C7 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=BOT}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 200 0 0 {name=C8 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l7 lab=BOT}
C {lab_pin.sym} 200 230 0 1 {name=l8 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C3 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 200 0 0 {name=C9 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l11 lab=BOT}
C {lab_pin.sym} 400 230 0 1 {name=l12 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C4 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 200 0 0 {name=C10 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l15 lab=BOT}
C {lab_pin.sym} 600 230 0 1 {name=l16 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C5 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=TOP}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 800 200 0 0 {name=C11 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l19 lab=BOT}
C {lab_pin.sym} 800 230 0 1 {name=l20 lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C6 model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 lab=TOP}
C {lab_pin.sym} 1000 30 0 1 {name=l22 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1000 200 0 0 {name=C12 model=cap_mim_m3_2 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l23 lab=BOT}
C {lab_pin.sym} 1000 230 0 1 {name=l24 lab=TOP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=RST}
C {lab_pin.sym} 20 470 0 1 {name=l26 lab=BOT}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=TOP}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=well}
T {low threshold, W=4 L=0.15 in a p-well of its own (deep n-well): INT must return from a rail within the 2 reset cycles at ss_cold, about 2.5 fC} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 700 0 0 {name=l29 lab=RSTB}
C {lab_pin.sym} 20 670 0 1 {name=l30 lab=TOP}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=TOP}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=well}
T {half-size dummy takes back charge from M1} 60 690 0 0 0.2 0.2 {}
T {M1 switches its own body (well), so when drawn M1 to M3 need an isolated p-well in deep n-well, the deep n-well tied to VDDA. The schematic leaves out the junctions of that p-well and deep n-well.} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 500 0 0 {name=l33 lab=RST}
C {lab_pin.sym} 620 470 0 1 {name=l34 lab=well}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=TOP}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=well}
T {minimum, only the well moves} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 700 0 0 {name=l37 lab=RSTB}
C {lab_pin.sym} 620 670 0 1 {name=l38 lab=well}
C {lab_pin.sym} 620 730 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 620 700 0 1 {name=l40 lab=VSSA}
T {minimum, only the well moves} 660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=M5 L=0.35 W=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l41 lab=RSTB}
C {lab_pin.sym} 20 930 0 1 {name=l42 lab=BOT}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=TOP}
C {lab_pin.sym} 20 900 0 1 {name=l44 lab=VDDA}
T {PMOS half of the reset, low threshold: conducts where the NMOS is weakest, INT near the top rail} -20 960 0 0 0.2 0.2 {}
