v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -800 -560 0 0 {name=p3 lab=VCN}
C {ipin.sym} -800 -540 0 0 {name=p4 lab=VCP}
C {ipin.sym} -800 -520 0 0 {name=p5 lab=PDB}
C {ipin.sym} -800 -500 0 0 {name=p6 lab=PHI2}
C {ipin.sym} -800 -480 0 0 {name=p7 lab=Q}
C {ipin.sym} -800 -460 0 0 {name=p8 lab=FB_EN}
C {ipin.sym} -800 -440 0 0 {name=p9 lab=FB_SRC}
C {ipin.sym} -800 -420 0 0 {name=p10 lab=RST_IN}
C {opin.sym} -800 -400 0 0 {name=p11 lab=BIT}
C {opin.sym} -800 -380 0 0 {name=p12 lab=RSTI}
C {opin.sym} -800 -360 0 0 {name=p13 lab=RSTIB}
C {opin.sym} -800 -340 0 0 {name=p14 lab=SRC_OUT}
C {opin.sym} -800 -320 0 0 {name=p15 lab=SRC_DUMP}
C {opin.sym} -800 -300 0 0 {name=p16 lab=SNK_OUT}
C {opin.sym} -800 -280 0 0 {name=p17 lab=SNK_DUMP}
C {sky130_stdcells/dfrbp_1.sym} -400 -300 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -490 -320 0 0 {name=l1 lab=PHI2}
C {lab_pin.sym} -490 -300 0 0 {name=l2 lab=Q}
C {lab_pin.sym} -490 -280 0 0 {name=l3 lab=PDB}
C {lab_pin.sym} -310 -320 0 1 {name=l4 lab=BIT}
C {lab_pin.sym} -310 -300 0 1 {name=l5 lab=bit_bar}
T {cleared in power-down, Q_N feeds the logic} -460 -240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 100 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 100 0 0 {name=l10 lab=RST_IN}
C {lab_pin.sym} -360 100 0 1 {name=l13 lab=RSTIB}
C {sky130_stdcells/inv_1.sym} -400 300 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 300 0 0 {name=l14 lab=RSTIB}
C {lab_pin.sym} -360 300 0 1 {name=l17 lab=RSTI}
T {The sequencer changes FB_EN, FB_SRC and RST_IN on CLK falling edges, so only the decision is retimed here.} -460 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 0 -200 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 -240 0 0 {name=l19 lab=FB_EN}
C {lab_pin.sym} -80 -200 0 0 {name=l20 lab=bit_bar}
C {lab_pin.sym} -80 -160 0 0 {name=l21 lab=FB_SRC}
C {lab_pin.sym} 80 -200 0 1 {name=l22 lab=source_off}
T {source_on = source | enable & !bit} -60 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -200 0 0 {name=x6 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -200 0 0 {name=l23 lab=source_off}
C {lab_pin.sym} 240 -200 0 1 {name=l24 lab=source_on}
C {sky130_stdcells/nand2_1.sym} 0 100 0 0 {name=x7 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 80 0 0 {name=l25 lab=FB_EN}
C {lab_pin.sym} -60 120 0 0 {name=l26 lab=source_off}
C {lab_pin.sym} 60 100 0 1 {name=l27 lab=sink_off}
T {sink_on = enable & bit & !source} -60 160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 100 0 0 {name=x8 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 100 0 0 {name=l28 lab=sink_off}
C {lab_pin.sym} 240 100 0 1 {name=l29 lab=sink_on}
T {source steering gates, VCP to VDDA} 500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 1 {name=l30 lab=SRC_OUT}
C {lab_pin.sym} 480 -360 0 0 {name=l31 lab=source_on}
C {lab_pin.sym} 520 -390 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 520 -360 0 1 {name=l33 lab=VDDA}
T {weak pull-up, breaks after the make edge} 570 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -260 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -290 0 1 {name=l34 lab=SRC_OUT}
C {lab_pin.sym} 480 -260 0 0 {name=l35 lab=source_on}
C {lab_pin.sym} 520 -230 0 1 {name=l36 lab=VCP}
C {lab_pin.sym} 520 -260 0 1 {name=l37 lab=VSSA}
T {W=2 pulls 30 fF of steering gate to VCP first} 570 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -330 0 1 {name=l38 lab=SRC_DUMP}
C {lab_pin.sym} 1080 -360 0 0 {name=l39 lab=source_off}
C {lab_pin.sym} 1120 -390 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1120 -360 0 1 {name=l41 lab=VDDA}
T {matches M1} 1170 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -260 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -290 0 1 {name=l42 lab=SRC_DUMP}
C {lab_pin.sym} 1080 -260 0 0 {name=l43 lab=source_off}
C {lab_pin.sym} 1120 -230 0 1 {name=l44 lab=VCP}
C {lab_pin.sym} 1120 -260 0 1 {name=l45 lab=VSSA}
T {matches M2} 1170 -270 0 0 0.2 0.2 {}
T {sink steering gates, VSSA to VCN} 500 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 70 0 1 {name=l46 lab=SNK_OUT}
C {lab_pin.sym} 480 40 0 0 {name=l47 lab=sink_off}
C {lab_pin.sym} 520 10 0 1 {name=l48 lab=VCN}
C {lab_pin.sym} 520 40 0 1 {name=l49 lab=VCN}
T {W=2 pull-up from VCN makes first, well on VCN} 570 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 110 0 1 {name=l50 lab=SNK_OUT}
C {lab_pin.sym} 480 140 0 0 {name=l51 lab=sink_off}
C {lab_pin.sym} 520 170 0 1 {name=l52 lab=VSSA}
C {lab_pin.sym} 520 140 0 1 {name=l53 lab=VSSA}
T {weak pull-down, breaks after the make edge} 570 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 1 {name=l54 lab=SNK_DUMP}
C {lab_pin.sym} 1080 40 0 0 {name=l55 lab=sink_on}
C {lab_pin.sym} 1120 10 0 1 {name=l56 lab=VCN}
C {lab_pin.sym} 1120 40 0 1 {name=l57 lab=VCN}
T {matches M5} 1170 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 110 0 1 {name=l58 lab=SNK_DUMP}
C {lab_pin.sym} 1080 140 0 0 {name=l59 lab=sink_on}
C {lab_pin.sym} 1120 170 0 1 {name=l60 lab=VSSA}
C {lab_pin.sym} 1120 140 0 1 {name=l61 lab=VSSA}
T {matches M6} 1170 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 260 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 230 0 1 {name=l62 lab=VCN}
C {lab_pin.sym} 480 260 0 0 {name=l63 lab=sink_on}
C {lab_pin.sym} 520 290 0 1 {name=l64 lab=SNK_OUT}
C {lab_pin.sym} 520 260 0 1 {name=l65 lab=VSSA}
T {boost, the PMOS alone is near threshold at ss_cold} 570 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 260 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 230 0 1 {name=l66 lab=VCN}
C {lab_pin.sym} 1080 260 0 0 {name=l67 lab=sink_off}
C {lab_pin.sym} 1120 290 0 1 {name=l68 lab=SNK_DUMP}
C {lab_pin.sym} 1120 260 0 1 {name=l69 lab=VSSA}
T {matches M9} 1170 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -160 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -130 0 1 {name=l70 lab=VCP}
C {lab_pin.sym} 480 -160 0 0 {name=l71 lab=source_off}
C {lab_pin.sym} 520 -190 0 1 {name=l72 lab=SRC_OUT}
C {lab_pin.sym} 520 -160 0 1 {name=l73 lab=VDDA}
T {hvt boost for ss_cold, low leakage into VCP} 570 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -160 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -130 0 1 {name=l74 lab=VCP}
C {lab_pin.sym} 1080 -160 0 0 {name=l75 lab=source_on}
C {lab_pin.sym} 1120 -190 0 1 {name=l76 lab=SRC_DUMP}
C {lab_pin.sym} 1120 -160 0 1 {name=l77 lab=VDDA}
T {matches M11} 1170 -170 0 0 0.2 0.2 {}
