v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=INM}
C {opin.sym} -600 -300 0 0 {name=p6 lab=Q}
C {opin.sym} -600 -280 0 0 {name=p7 lab=QB}
T {tail and input pair} -300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=VSSA}
T {W=2 fast tail, off while CLK low} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 180 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 150 0 1 {name=l5 lab=stage_p}
C {lab_pin.sym} -320 180 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -280 210 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -280 180 0 1 {name=l8 lab=VSSA}
T {W=4 L=0.5 trades offset against 17 fF input load} -230 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 150 0 1 {name=l9 lab=stage_m}
C {lab_pin.sym} 280 180 0 0 {name=l10 lab=INM}
C {lab_pin.sym} 320 210 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 180 0 1 {name=l12 lab=VSSA}
T {matches M2} 370 170 0 0 0.2 0.2 {}
T {cross-coupled latch} -300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 10 0 1 {name=l13 lab=latch_p}
C {lab_pin.sym} -320 40 0 0 {name=l14 lab=latch_m}
C {lab_pin.sym} -280 70 0 1 {name=l15 lab=stage_p}
C {lab_pin.sym} -280 40 0 1 {name=l16 lab=VSSA}
T {L=0.5 for matching, regeneration has time} -230 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 10 0 1 {name=l17 lab=latch_m}
C {lab_pin.sym} 280 40 0 0 {name=l18 lab=latch_p}
C {lab_pin.sym} 320 70 0 1 {name=l19 lab=stage_m}
C {lab_pin.sym} 320 40 0 1 {name=l20 lab=VSSA}
T {matches M4} 370 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -120 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -90 0 1 {name=l21 lab=latch_p}
C {lab_pin.sym} -320 -120 0 0 {name=l22 lab=latch_m}
C {lab_pin.sym} -280 -150 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -280 -120 0 1 {name=l24 lab=VDDA}
T {L=0.5 for matching, regeneration has time} -230 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -90 0 1 {name=l25 lab=latch_m}
C {lab_pin.sym} 280 -120 0 0 {name=l26 lab=latch_p}
C {lab_pin.sym} 320 -150 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 320 -120 0 1 {name=l28 lab=VDDA}
T {matches M6} 370 -130 0 0 0.2 0.2 {}
T {precharge} -900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -120 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 -90 0 1 {name=l29 lab=latch_p}
C {lab_pin.sym} -920 -120 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} -880 -150 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} -880 -120 0 1 {name=l32 lab=VDDA}
T {minimum, precharge only} -830 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -90 0 1 {name=l33 lab=latch_m}
C {lab_pin.sym} 880 -120 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 920 -150 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 920 -120 0 1 {name=l36 lab=VDDA}
T {matches M8} 970 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 40 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 70 0 1 {name=l37 lab=stage_p}
C {lab_pin.sym} -920 40 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} -880 10 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} -880 40 0 1 {name=l40 lab=VDDA}
T {minimum, clears stage memory} -830 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 1 {name=l41 lab=stage_m}
C {lab_pin.sym} 880 40 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 920 10 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 920 40 0 1 {name=l44 lab=VDDA}
T {matches M10} 970 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 -320 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 -320 0 0 {name=l45 lab=latch_p}
C {lab_pin.sym} 1340 -320 0 1 {name=l46 lab=flag_p}
T {inv_1, same start state every cycle} 1240 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1300 220 0 0 {name=x4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 220 0 0 {name=l47 lab=latch_m}
C {lab_pin.sym} 1340 220 0 1 {name=l48 lab=flag_m}
C {sky130_stdcells/inv_1.sym} 1500 -320 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 -320 0 0 {name=l49 lab=flag_p}
C {lab_pin.sym} 1540 -320 0 1 {name=l50 lab=set_n}
T {inv_1, restores polarity} 1440 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1500 220 0 0 {name=x6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 220 0 0 {name=l51 lab=flag_m}
C {lab_pin.sym} 1540 220 0 1 {name=l52 lab=reset_n}
C {sky130_stdcells/nand2_1.sym} 1800 -120 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 -100 0 0 {name=l53 lab=set_n}
C {lab_pin.sym} 1740 -140 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1860 -120 0 1 {name=l55 lab=Q}
T {nand2_1 hold latch, keeps the decision while CLK is low} 1740 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1800 40 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1740 60 0 0 {name=l56 lab=reset_n}
C {lab_pin.sym} 1740 20 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1860 40 0 1 {name=l58 lab=QB}
