v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VGN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PDB}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=INM}
C {opin.sym} -400 -260 0 0 {name=p8 lab=OUT}
T {signal path} -100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=1 W=320 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 270 0 1 {name=l2 lab=inp_drain}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSSA}
T {W=320 L=1, 10 um fingers: deep subthreshold for gm at 5.5 uA} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=1 W=320 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 300 0 0 {name=l5 lab=INM}
C {lab_pin.sym} 420 270 0 1 {name=l6 lab=inm_drain}
C {lab_pin.sym} 420 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=VSSA}
T {W=320 L=1, 10 um fingers: deep subthreshold for gm at 5.5 uA} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M3 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=cascode_n}
C {lab_pin.sym} 20 120 0 1 {name=l10 lab=mirror}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=inp_drain}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSSA}
T {W=160 L=4: low Vdsat, gm*ro for 80 dB} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 150 0 0 {name=l13 lab=cascode_n}
C {lab_pin.sym} 420 120 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=inm_drain}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VSSA}
T {W=160 L=4: low Vdsat, gm*ro for 80 dB} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=cascode_p}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=load_left}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDDA}
T {W=40 L=1: low Vsd at 5.5 uA, gm*ro for 90 dB} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=cascode_p}
C {lab_pin.sym} 420 30 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=load_right}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VDDA}
T {W=40 L=1: low Vsd at 5.5 uA, gm*ro for 90 dB} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M7 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -150 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 20 -120 0 1 {name=l26 lab=load_left}
C {lab_pin.sym} 20 -180 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=VDDA}
T {W=80 L=1: Vsg low enough for the diode side at ss_cold} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M8 L=1 W=80 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -150 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 420 -120 0 1 {name=l30 lab=load_right}
C {lab_pin.sym} 420 -180 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 420 -150 0 1 {name=l32 lab=VDDA}
T {W=80 L=1: Vsg low enough for the diode side at ss_cold} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M9 L=2 W=96 nf=96 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 450 0 0 {name=l33 lab=bias_tail}
C {lab_pin.sym} 220 420 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 220 480 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 220 450 0 1 {name=l36 lab=VSSA}
T {96 fingers of M16's, 11 uA} 260 440 0 0 0.2 0.2 {}
T {bias from VGN} 850 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M10 L=9.92 W=2.48 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 450 0 0 {name=l37 lab=VGN}
C {lab_pin.sym} 920 420 0 1 {name=l38 lab=vgn_drain}
C {lab_pin.sym} 920 480 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 920 450 0 1 {name=l40 lab=VSSA}
T {four array fingers' W/L: 0.35 uA from VGN} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=PDB}
C {lab_pin.sym} 920 270 0 1 {name=l42 lab=cascode_p}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=vgn_drain}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSSA}
T {PD opens the reference} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M12 L=16 W=1.26 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -150 0 0 {name=l45 lab=cascode_p}
C {lab_pin.sym} 920 -120 0 1 {name=l46 lab=bias_stack}
C {lab_pin.sym} 920 -180 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 920 -150 0 1 {name=l48 lab=VDDA}
T {3 x W=0.42 L=16: about 0.2 V across M7 and M8} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M13 L=1 W=2.55 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 0 0 0 {name=l49 lab=cascode_p}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=cascode_p}
C {lab_pin.sym} 920 -30 0 1 {name=l51 lab=bias_stack}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=VDDA}
T {3 x W=0.85 L=1: M5 current density} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=M14 L=16 W=1.26 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -150 0 0 {name=l53 lab=cascode_p}
C {lab_pin.sym} 1320 -120 0 1 {name=l54 lab=tail_stack}
C {lab_pin.sym} 1320 -180 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1320 -150 0 1 {name=l56 lab=VDDA}
T {copy of M12, 0.35 uA} 1360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=1 W=2.55 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 0 0 0 {name=l57 lab=cascode_p}
C {lab_pin.sym} 1320 30 0 1 {name=l58 lab=bias_tail}
C {lab_pin.sym} 1320 -30 0 1 {name=l59 lab=tail_stack}
C {lab_pin.sym} 1320 0 0 1 {name=l60 lab=VDDA}
T {copy of M13} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=M16 L=2 W=3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 450 0 0 {name=l61 lab=bias_tail}
C {lab_pin.sym} 1320 420 0 1 {name=l62 lab=bias_tail}
C {lab_pin.sym} 1320 480 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 1320 450 0 1 {name=l64 lab=VSSA}
T {3 x W=1 L=2: fingers as M9's} 1360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=M17 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -150 0 0 {name=l65 lab=cascode_p}
C {lab_pin.sym} 1720 -120 0 1 {name=l66 lab=cascode_stack}
C {lab_pin.sym} 1720 -180 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1720 -150 0 1 {name=l68 lab=VDDA}
T {one finger of M12, 0.12 uA} 1760 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M18 L=1 W=0.85 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 0 0 0 {name=l69 lab=cascode_p}
C {lab_pin.sym} 1720 30 0 1 {name=l70 lab=cascode_n}
C {lab_pin.sym} 1720 -30 0 1 {name=l71 lab=cascode_stack}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VDDA}
T {one finger of M13} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=M19 L=16 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 150 0 0 {name=l73 lab=cascode_n}
C {lab_pin.sym} 1720 120 0 1 {name=l74 lab=cascode_n}
C {lab_pin.sym} 1720 180 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1720 150 0 1 {name=l76 lab=VSSA}
T {W=0.6 L=16 above the tail: about 0.15 V across M1 and M2} 1760 140 0 0 0.2 0.2 {}
T {power-down clamps} 2450 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 -150 0 0 {name=l77 lab=PDB}
C {lab_pin.sym} 2520 -120 0 1 {name=l78 lab=cascode_p}
C {lab_pin.sym} 2520 -180 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2520 -150 0 1 {name=l80 lab=VDDA}
T {minimum, PD clamp} 2560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 0 0 0 {name=l81 lab=PDB}
C {lab_pin.sym} 2520 30 0 1 {name=l82 lab=mirror}
C {lab_pin.sym} 2520 -30 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 2520 0 0 1 {name=l84 lab=VDDA}
T {minimum, PD clamp} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 300 0 0 {name=l85 lab=PD}
C {lab_pin.sym} 2520 270 0 1 {name=l86 lab=bias_tail}
C {lab_pin.sym} 2520 330 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 2520 300 0 1 {name=l88 lab=VSSA}
T {minimum, PD clamp} 2560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -150 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 -150 0 0 {name=l89 lab=PDB}
C {lab_pin.sym} 2920 -120 0 1 {name=l90 lab=cascode_n}
C {lab_pin.sym} 2920 -180 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 2920 -150 0 1 {name=l92 lab=VDDA}
T {minimum; clamped high so cascode_n settles from above, through M19, in 8 us} 2960 -160 0 0 0.2 0.2 {}
