v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -800 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -800 -360 0 0 {name=p3 lab=VGN}
C {ipin.sym} -800 -340 0 0 {name=p4 lab=PD}
C {ipin.sym} -800 -320 0 0 {name=p5 lab=PDB}
C {ipin.sym} -800 -300 0 0 {name=p6 lab=INP}
C {ipin.sym} -800 -280 0 0 {name=p7 lab=INM}
C {opin.sym} -800 -260 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=M1 L=9.92 W=2.48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -30 0 0 {name=l9 lab=reference}
C {lab_pin.sym} -620 0 0 0 {name=l10 lab=VGN}
C {lab_pin.sym} -580 30 0 0 {name=l11 lab=VSSA}
C {lab_pin.sym} -580 0 0 0 {name=l12 lab=VSSA}
T {four array fingers' W/L copy 400 nA} -560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -230 0 0 {name=l13 lab=bias_p}
C {lab_pin.sym} -620 -200 0 0 {name=l14 lab=PDB}
C {lab_pin.sym} -580 -170 0 0 {name=l15 lab=reference}
C {lab_pin.sym} -580 -200 0 0 {name=l16 lab=VSSA}
T {PD switch, minimum L} -560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -370 0 0 {name=l17 lab=bias_p}
C {lab_pin.sym} -420 -400 0 0 {name=l18 lab=bias_p}
C {lab_pin.sym} -380 -430 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} -380 -400 0 0 {name=l20 lab=VDDA}
T {PMOS diode, 400 nA} -360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -370 0 0 {name=l21 lab=bias_n}
C {lab_pin.sym} -220 -400 0 0 {name=l22 lab=bias_p}
C {lab_pin.sym} -180 -430 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} -180 -400 0 0 {name=l24 lab=VDDA}
T {same as M3} -160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=M5 L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -30 0 0 {name=l25 lab=bias_n}
C {lab_pin.sym} -220 0 0 0 {name=l26 lab=bias_n}
C {lab_pin.sym} -180 30 0 0 {name=l27 lab=VSSA}
C {lab_pin.sym} -180 0 0 0 {name=l28 lab=VSSA}
T {NMOS diode, 2 fingers of 200 nA} -160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -570 0 0 {name=l29 lab=bias_p}
C {lab_pin.sym} -620 -600 0 0 {name=l30 lab=PDB}
C {lab_pin.sym} -580 -630 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} -580 -600 0 0 {name=l32 lab=VDDA}
T {clamp, minimum size} -560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 170 0 0 {name=l33 lab=bias_n}
C {lab_pin.sym} -420 200 0 0 {name=l34 lab=PD}
C {lab_pin.sym} -380 230 0 0 {name=l35 lab=VSSA}
C {lab_pin.sym} -380 200 0 0 {name=l36 lab=VSSA}
T {clamp, minimum size} -360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -570 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} -20 -600 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 20 -630 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 20 -600 0 0 {name=l40 lab=VDDA}
T {clamp, minimum size} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -630 0 0 {name=l41 lab=drive}
C {lab_pin.sym} 380 -600 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 420 -570 0 0 {name=l43 lab=INP}
C {lab_pin.sym} 420 -600 0 0 {name=l44 lab=VSSA}
T {holds the output device's gate at VREF in power-down, near its working level. OUT then waits at VDDA and the buffer starts from above, so SNS_TOP never dips while the bias comes up. At VREF rather than VSSA, M12 stays off and no current flows through the input pair.} 440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M10 L=1 W=12 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=bias_n}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=VSSA}
T {6 fingers as in M5, 1.2 uA tail} 240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M11 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=INM}
C {lab_pin.sym} 20 30 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l52 lab=VSSA}
T {W=12 L=2 for offset, weak inversion} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M12 L=2 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l53 lab=drive}
C {lab_pin.sym} 380 0 0 0 {name=l54 lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l56 lab=VSSA}
T {same as M11} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M13 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 0 {name=l57 lab=mirror}
C {lab_pin.sym} -20 -400 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 20 -430 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 20 -400 0 0 {name=l60 lab=VDDA}
T {L=4 for gain} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M14 L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -370 0 0 {name=l61 lab=drive}
C {lab_pin.sym} 380 -400 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 420 -430 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 420 -400 0 0 {name=l64 lab=VDDA}
T {same as M13} 440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M15 L=0.25 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -370 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=drive}
C {lab_pin.sym} 820 -430 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 820 -400 0 0 {name=l68 lab=VDDA}
T {W=60 sources 25 uA at V_SD 0.2 V, ss_cold} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M16 L=1 W=64 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=bias_n}
C {lab_pin.sym} 820 230 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 820 200 0 0 {name=l72 lab=VSSA}
T {32 fingers as in M5, 6.4 uA} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=R1 W=0.69 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -230 0 0 {name=l73 lab=drive}
C {lab_pin.sym} 600 -170 0 0 {name=l74 lab=zero}
C {lab_pin.sym} 580 -200 0 0 {name=l75 lab=VSSA}
T {about 22 k, zero near the output pole} 620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l76 lab=zero}
C {lab_pin.sym} 600 130 0 0 {name=l77 lab=OUT}
T {2 x 1.7 pF Miller, bottom plates on OUT} 620 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l78 lab=zero}
C {lab_pin.sym} 800 130 0 0 {name=l79 lab=OUT}
