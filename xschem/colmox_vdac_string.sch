v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=TOP}
C {opin.sym} -600 -340 0 0 {name=p4 lab=FB}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=PD}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=PDB}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=VCODE4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=VCODE3}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=VCODE2}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=VCODE1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=VCODE0}
T {PD is not used here. PDB opens the string.} -600 -480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 -400 0 0 {name=x1 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -400 0 0 {name=l12 lab=VCODE0}
C {lab_pin.sym} -360 -400 0 0 {name=l13 lab=VCODEB0}
T {kit inverter on VDDA} -440 -370 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 -320 0 0 {name=x2 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -320 0 0 {name=l14 lab=VCODE1}
C {lab_pin.sym} -360 -320 0 0 {name=l15 lab=VCODEB1}
T {kit inverter on VDDA} -440 -290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 -240 0 0 {name=x3 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -240 0 0 {name=l16 lab=VCODE2}
C {lab_pin.sym} -360 -240 0 0 {name=l17 lab=VCODEB2}
T {kit inverter on VDDA} -440 -210 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 -160 0 0 {name=x4 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -160 0 0 {name=l18 lab=VCODE3}
C {lab_pin.sym} -360 -160 0 0 {name=l19 lab=VCODEB3}
T {kit inverter on VDDA} -440 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 -80 0 0 {name=x5 VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 -80 0 0 {name=l20 lab=VCODE4}
C {lab_pin.sym} -360 -80 0 0 {name=l21 lab=VCODEB4}
T {kit inverter on VDDA} -440 -50 0 0 0.2 0.2 {}
T {res_high_po W=0.69 throughout, so the heads track the bodies} -300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l22 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l23 lab=tap1}
C {lab_pin.sym} -20 0 0 0 {name=l24 lab=VSSA}
T {4.15 k segment, 10 to 25 mV steps} 20 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R2 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l25 lab=tap1}
C {lab_pin.sym} 0 130 0 0 {name=l26 lab=tap2}
C {lab_pin.sym} -20 100 0 0 {name=l27 lab=VSSA}
T {segment as R1} 20 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R3 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l28 lab=tap2}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=VSSA}
T {segment as R1} 20 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=tap3}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=tap4}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=VSSA}
T {segment as R1} 20 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R5 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l34 lab=tap4}
C {lab_pin.sym} 0 430 0 0 {name=l35 lab=tap5}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=VSSA}
T {segment as R1} 20 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R6 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l37 lab=tap5}
C {lab_pin.sym} 0 530 0 0 {name=l38 lab=tap6}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=VSSA}
T {segment as R1} 20 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R7 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l40 lab=tap6}
C {lab_pin.sym} 0 630 0 0 {name=l41 lab=tap7}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=VSSA}
T {segment as R1} 20 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R8 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l43 lab=tap7}
C {lab_pin.sym} 0 730 0 0 {name=l44 lab=tap8}
C {lab_pin.sym} -20 700 0 0 {name=l45 lab=VSSA}
T {segment as R1} 20 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R9 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l46 lab=tap8}
C {lab_pin.sym} 0 830 0 0 {name=l47 lab=tap9}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=VSSA}
T {segment as R1} 20 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R10 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=tap9}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=tap10}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=VSSA}
T {segment as R1} 20 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R11 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l52 lab=tap10}
C {lab_pin.sym} 0 1030 0 0 {name=l53 lab=tap11}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=VSSA}
T {segment as R1} 20 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R12 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l55 lab=tap11}
C {lab_pin.sym} 0 1130 0 0 {name=l56 lab=tap12}
C {lab_pin.sym} -20 1100 0 0 {name=l57 lab=VSSA}
T {segment as R1} 20 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R13 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l58 lab=tap12}
C {lab_pin.sym} 0 1230 0 0 {name=l59 lab=tap13}
C {lab_pin.sym} -20 1200 0 0 {name=l60 lab=VSSA}
T {segment as R1} 20 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R14 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l61 lab=tap13}
C {lab_pin.sym} 0 1330 0 0 {name=l62 lab=tap14}
C {lab_pin.sym} -20 1300 0 0 {name=l63 lab=VSSA}
T {segment as R1} 20 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R15 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1370 0 0 {name=l64 lab=tap14}
C {lab_pin.sym} 0 1430 0 0 {name=l65 lab=tap15}
C {lab_pin.sym} -20 1400 0 0 {name=l66 lab=VSSA}
T {segment as R1} 20 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R16 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l67 lab=tap15}
C {lab_pin.sym} 0 1530 0 0 {name=l68 lab=tap16}
C {lab_pin.sym} -20 1500 0 0 {name=l69 lab=VSSA}
T {segment as R1} 20 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R17 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l70 lab=tap16}
C {lab_pin.sym} 0 1630 0 0 {name=l71 lab=tap17}
C {lab_pin.sym} -20 1600 0 0 {name=l72 lab=VSSA}
T {segment as R1} 20 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=R18 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1670 0 0 {name=l73 lab=tap17}
C {lab_pin.sym} 0 1730 0 0 {name=l74 lab=tap18}
C {lab_pin.sym} -20 1700 0 0 {name=l75 lab=VSSA}
T {segment as R1} 20 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R19 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l76 lab=tap18}
C {lab_pin.sym} 0 1830 0 0 {name=l77 lab=tap19}
C {lab_pin.sym} -20 1800 0 0 {name=l78 lab=VSSA}
T {segment as R1} 20 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=R20 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=l79 lab=tap19}
C {lab_pin.sym} 0 1930 0 0 {name=l80 lab=tap20}
C {lab_pin.sym} -20 1900 0 0 {name=l81 lab=VSSA}
T {segment as R1} 20 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=R21 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l82 lab=tap20}
C {lab_pin.sym} 0 2030 0 0 {name=l83 lab=tap21}
C {lab_pin.sym} -20 2000 0 0 {name=l84 lab=VSSA}
T {segment as R1} 20 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R22 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l85 lab=tap21}
C {lab_pin.sym} 0 2130 0 0 {name=l86 lab=tap22}
C {lab_pin.sym} -20 2100 0 0 {name=l87 lab=VSSA}
T {segment as R1} 20 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=R23 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 0 {name=l88 lab=tap22}
C {lab_pin.sym} 0 2230 0 0 {name=l89 lab=tap23}
C {lab_pin.sym} -20 2200 0 0 {name=l90 lab=VSSA}
T {segment as R1} 20 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2300 0 0 {name=R24 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2270 0 0 {name=l91 lab=tap23}
C {lab_pin.sym} 0 2330 0 0 {name=l92 lab=tap24}
C {lab_pin.sym} -20 2300 0 0 {name=l93 lab=VSSA}
T {segment as R1} 20 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R25 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l94 lab=tap24}
C {lab_pin.sym} 0 2430 0 0 {name=l95 lab=tap25}
C {lab_pin.sym} -20 2400 0 0 {name=l96 lab=VSSA}
T {segment as R1} 20 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2500 0 0 {name=R26 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l97 lab=tap25}
C {lab_pin.sym} 0 2530 0 0 {name=l98 lab=tap26}
C {lab_pin.sym} -20 2500 0 0 {name=l99 lab=VSSA}
T {segment as R1} 20 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=R27 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 0 {name=l100 lab=tap26}
C {lab_pin.sym} 0 2630 0 0 {name=l101 lab=tap27}
C {lab_pin.sym} -20 2600 0 0 {name=l102 lab=VSSA}
T {segment as R1} 20 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R28 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l103 lab=tap27}
C {lab_pin.sym} 0 2730 0 0 {name=l104 lab=tap28}
C {lab_pin.sym} -20 2700 0 0 {name=l105 lab=VSSA}
T {segment as R1} 20 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=R29 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 0 {name=l106 lab=tap28}
C {lab_pin.sym} 0 2830 0 0 {name=l107 lab=tap29}
C {lab_pin.sym} -20 2800 0 0 {name=l108 lab=VSSA}
T {segment as R1} 20 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2900 0 0 {name=R30 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2870 0 0 {name=l109 lab=tap29}
C {lab_pin.sym} 0 2930 0 0 {name=l110 lab=tap30}
C {lab_pin.sym} -20 2900 0 0 {name=l111 lab=VSSA}
T {segment as R1} 20 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R31 W=0.69 L=7.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l112 lab=tap30}
C {lab_pin.sym} 0 3030 0 0 {name=l113 lab=tap31}
C {lab_pin.sym} -20 3000 0 0 {name=l114 lab=VSSA}
T {segment as R1} 20 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3100 0 0 {name=R32 W=0.69 L=121.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3070 0 0 {name=l115 lab=tap31}
C {lab_pin.sym} 0 3130 0 0 {name=l116 lab=bottom1}
C {lab_pin.sym} -20 3100 0 0 {name=l117 lab=VSSA}
T {four pieces, with the switch 9/14 of the string} 20 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R33 W=0.69 L=121.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3170 0 0 {name=l118 lab=bottom1}
C {lab_pin.sym} 0 3230 0 0 {name=l119 lab=bottom2}
C {lab_pin.sym} -20 3200 0 0 {name=l120 lab=VSSA}
T {as R32} 20 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3300 0 0 {name=R34 W=0.69 L=121.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3270 0 0 {name=l121 lab=bottom2}
C {lab_pin.sym} 0 3330 0 0 {name=l122 lab=bottom3}
C {lab_pin.sym} -20 3300 0 0 {name=l123 lab=VSSA}
T {as R32} 20 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3400 0 0 {name=R35 W=0.69 L=121.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l124 lab=bottom3}
C {lab_pin.sym} 0 3430 0 0 {name=l125 lab=string_bottom}
C {lab_pin.sym} -20 3400 0 0 {name=l126 lab=VSSA}
T {as R32} 20 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 3540 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 3510 0 0 {name=l127 lab=string_bottom}
C {lab_pin.sym} -40 3540 0 0 {name=l128 lab=PDB}
C {lab_pin.sym} 0 3570 0 0 {name=l129 lab=VSSA}
C {lab_pin.sym} 0 3540 0 0 {name=l130 lab=VSSA}
T {W=4 keeps R_on near 0.05 % of the string} 20 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 170 0 0 {name=l131 lab=TOP}
C {lab_pin.sym} -300 230 0 0 {name=l132 lab=FB}
T {One PMOS per branch: the selected path sits at VREF and carries no current, and a PMOS with its gate at VSSA has 0.9 V of drive at every corner, where an NMOS gets 0.72 V at 1.62 V.} 400 -120 0 0 0.2 0.2 {}
T {0.5 pF feed-forward, the tree is 0.6 MOhm at ss_cold} -280 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l137 lab=mux1_0}
C {lab_pin.sym} 580 0 0 0 {name=l138 lab=VCODE0}
C {lab_pin.sym} 620 -30 0 0 {name=l139 lab=TOP}
C {lab_pin.sym} 620 0 0 0 {name=l140 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M5 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 150 0 0 {name=l145 lab=mux1_0}
C {lab_pin.sym} 580 120 0 0 {name=l146 lab=VCODEB0}
C {lab_pin.sym} 620 90 0 0 {name=l147 lab=tap1}
C {lab_pin.sym} 620 120 0 0 {name=l148 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=M7 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 270 0 0 {name=l153 lab=mux1_1}
C {lab_pin.sym} 580 240 0 0 {name=l154 lab=VCODE0}
C {lab_pin.sym} 620 210 0 0 {name=l155 lab=tap2}
C {lab_pin.sym} 620 240 0 0 {name=l156 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=M9 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 390 0 0 {name=l161 lab=mux1_1}
C {lab_pin.sym} 580 360 0 0 {name=l162 lab=VCODEB0}
C {lab_pin.sym} 620 330 0 0 {name=l163 lab=tap3}
C {lab_pin.sym} 620 360 0 0 {name=l164 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M11 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 510 0 0 {name=l169 lab=mux1_2}
C {lab_pin.sym} 580 480 0 0 {name=l170 lab=VCODE0}
C {lab_pin.sym} 620 450 0 0 {name=l171 lab=tap4}
C {lab_pin.sym} 620 480 0 0 {name=l172 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M13 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 630 0 0 {name=l177 lab=mux1_2}
C {lab_pin.sym} 580 600 0 0 {name=l178 lab=VCODEB0}
C {lab_pin.sym} 620 570 0 0 {name=l179 lab=tap5}
C {lab_pin.sym} 620 600 0 0 {name=l180 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=M15 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 0 {name=l185 lab=mux1_3}
C {lab_pin.sym} 580 720 0 0 {name=l186 lab=VCODE0}
C {lab_pin.sym} 620 690 0 0 {name=l187 lab=tap6}
C {lab_pin.sym} 620 720 0 0 {name=l188 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 840 0 0 {name=M17 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 870 0 0 {name=l193 lab=mux1_3}
C {lab_pin.sym} 580 840 0 0 {name=l194 lab=VCODEB0}
C {lab_pin.sym} 620 810 0 0 {name=l195 lab=tap7}
C {lab_pin.sym} 620 840 0 0 {name=l196 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=M19 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 990 0 0 {name=l201 lab=mux1_4}
C {lab_pin.sym} 580 960 0 0 {name=l202 lab=VCODE0}
C {lab_pin.sym} 620 930 0 0 {name=l203 lab=tap8}
C {lab_pin.sym} 620 960 0 0 {name=l204 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=M21 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1110 0 0 {name=l209 lab=mux1_4}
C {lab_pin.sym} 580 1080 0 0 {name=l210 lab=VCODEB0}
C {lab_pin.sym} 620 1050 0 0 {name=l211 lab=tap9}
C {lab_pin.sym} 620 1080 0 0 {name=l212 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M23 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1230 0 0 {name=l217 lab=mux1_5}
C {lab_pin.sym} 580 1200 0 0 {name=l218 lab=VCODE0}
C {lab_pin.sym} 620 1170 0 0 {name=l219 lab=tap10}
C {lab_pin.sym} 620 1200 0 0 {name=l220 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1320 0 0 {name=M25 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1350 0 0 {name=l225 lab=mux1_5}
C {lab_pin.sym} 580 1320 0 0 {name=l226 lab=VCODEB0}
C {lab_pin.sym} 620 1290 0 0 {name=l227 lab=tap11}
C {lab_pin.sym} 620 1320 0 0 {name=l228 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=M27 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1470 0 0 {name=l233 lab=mux1_6}
C {lab_pin.sym} 580 1440 0 0 {name=l234 lab=VCODE0}
C {lab_pin.sym} 620 1410 0 0 {name=l235 lab=tap12}
C {lab_pin.sym} 620 1440 0 0 {name=l236 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=M29 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1590 0 0 {name=l241 lab=mux1_6}
C {lab_pin.sym} 580 1560 0 0 {name=l242 lab=VCODEB0}
C {lab_pin.sym} 620 1530 0 0 {name=l243 lab=tap13}
C {lab_pin.sym} 620 1560 0 0 {name=l244 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1680 0 0 {name=M31 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1710 0 0 {name=l249 lab=mux1_7}
C {lab_pin.sym} 580 1680 0 0 {name=l250 lab=VCODE0}
C {lab_pin.sym} 620 1650 0 0 {name=l251 lab=tap14}
C {lab_pin.sym} 620 1680 0 0 {name=l252 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M33 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1830 0 0 {name=l257 lab=mux1_7}
C {lab_pin.sym} 580 1800 0 0 {name=l258 lab=VCODEB0}
C {lab_pin.sym} 620 1770 0 0 {name=l259 lab=tap15}
C {lab_pin.sym} 620 1800 0 0 {name=l260 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1920 0 0 {name=M35 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1950 0 0 {name=l265 lab=mux1_8}
C {lab_pin.sym} 580 1920 0 0 {name=l266 lab=VCODE0}
C {lab_pin.sym} 620 1890 0 0 {name=l267 lab=tap16}
C {lab_pin.sym} 620 1920 0 0 {name=l268 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2040 0 0 {name=M37 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2070 0 0 {name=l273 lab=mux1_8}
C {lab_pin.sym} 580 2040 0 0 {name=l274 lab=VCODEB0}
C {lab_pin.sym} 620 2010 0 0 {name=l275 lab=tap17}
C {lab_pin.sym} 620 2040 0 0 {name=l276 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2160 0 0 {name=M39 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2190 0 0 {name=l281 lab=mux1_9}
C {lab_pin.sym} 580 2160 0 0 {name=l282 lab=VCODE0}
C {lab_pin.sym} 620 2130 0 0 {name=l283 lab=tap18}
C {lab_pin.sym} 620 2160 0 0 {name=l284 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2280 0 0 {name=M41 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2310 0 0 {name=l289 lab=mux1_9}
C {lab_pin.sym} 580 2280 0 0 {name=l290 lab=VCODEB0}
C {lab_pin.sym} 620 2250 0 0 {name=l291 lab=tap19}
C {lab_pin.sym} 620 2280 0 0 {name=l292 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M43 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2430 0 0 {name=l297 lab=mux1_10}
C {lab_pin.sym} 580 2400 0 0 {name=l298 lab=VCODE0}
C {lab_pin.sym} 620 2370 0 0 {name=l299 lab=tap20}
C {lab_pin.sym} 620 2400 0 0 {name=l300 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2520 0 0 {name=M45 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2550 0 0 {name=l305 lab=mux1_10}
C {lab_pin.sym} 580 2520 0 0 {name=l306 lab=VCODEB0}
C {lab_pin.sym} 620 2490 0 0 {name=l307 lab=tap21}
C {lab_pin.sym} 620 2520 0 0 {name=l308 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2640 0 0 {name=M47 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2670 0 0 {name=l313 lab=mux1_11}
C {lab_pin.sym} 580 2640 0 0 {name=l314 lab=VCODE0}
C {lab_pin.sym} 620 2610 0 0 {name=l315 lab=tap22}
C {lab_pin.sym} 620 2640 0 0 {name=l316 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2760 0 0 {name=M49 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2790 0 0 {name=l321 lab=mux1_11}
C {lab_pin.sym} 580 2760 0 0 {name=l322 lab=VCODEB0}
C {lab_pin.sym} 620 2730 0 0 {name=l323 lab=tap23}
C {lab_pin.sym} 620 2760 0 0 {name=l324 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2880 0 0 {name=M51 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2910 0 0 {name=l329 lab=mux1_12}
C {lab_pin.sym} 580 2880 0 0 {name=l330 lab=VCODE0}
C {lab_pin.sym} 620 2850 0 0 {name=l331 lab=tap24}
C {lab_pin.sym} 620 2880 0 0 {name=l332 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3000 0 0 {name=M53 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3030 0 0 {name=l337 lab=mux1_12}
C {lab_pin.sym} 580 3000 0 0 {name=l338 lab=VCODEB0}
C {lab_pin.sym} 620 2970 0 0 {name=l339 lab=tap25}
C {lab_pin.sym} 620 3000 0 0 {name=l340 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3120 0 0 {name=M55 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3150 0 0 {name=l345 lab=mux1_13}
C {lab_pin.sym} 580 3120 0 0 {name=l346 lab=VCODE0}
C {lab_pin.sym} 620 3090 0 0 {name=l347 lab=tap26}
C {lab_pin.sym} 620 3120 0 0 {name=l348 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3240 0 0 {name=M57 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3270 0 0 {name=l353 lab=mux1_13}
C {lab_pin.sym} 580 3240 0 0 {name=l354 lab=VCODEB0}
C {lab_pin.sym} 620 3210 0 0 {name=l355 lab=tap27}
C {lab_pin.sym} 620 3240 0 0 {name=l356 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3360 0 0 {name=M59 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3390 0 0 {name=l361 lab=mux1_14}
C {lab_pin.sym} 580 3360 0 0 {name=l362 lab=VCODE0}
C {lab_pin.sym} 620 3330 0 0 {name=l363 lab=tap28}
C {lab_pin.sym} 620 3360 0 0 {name=l364 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3480 0 0 {name=M61 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3510 0 0 {name=l369 lab=mux1_14}
C {lab_pin.sym} 580 3480 0 0 {name=l370 lab=VCODEB0}
C {lab_pin.sym} 620 3450 0 0 {name=l371 lab=tap29}
C {lab_pin.sym} 620 3480 0 0 {name=l372 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=M63 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3630 0 0 {name=l377 lab=mux1_15}
C {lab_pin.sym} 580 3600 0 0 {name=l378 lab=VCODE0}
C {lab_pin.sym} 620 3570 0 0 {name=l379 lab=tap30}
C {lab_pin.sym} 620 3600 0 0 {name=l380 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3720 0 0 {name=M65 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3750 0 0 {name=l385 lab=mux1_15}
C {lab_pin.sym} 580 3720 0 0 {name=l386 lab=VCODEB0}
C {lab_pin.sym} 620 3690 0 0 {name=l387 lab=tap31}
C {lab_pin.sym} 620 3720 0 0 {name=l388 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 640 3700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M67 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 30 0 0 {name=l393 lab=mux2_0}
C {lab_pin.sym} 980 0 0 0 {name=l394 lab=VCODE1}
C {lab_pin.sym} 1020 -30 0 0 {name=l395 lab=mux1_0}
C {lab_pin.sym} 1020 0 0 0 {name=l396 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=M69 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 270 0 0 {name=l401 lab=mux2_0}
C {lab_pin.sym} 980 240 0 0 {name=l402 lab=VCODEB1}
C {lab_pin.sym} 1020 210 0 0 {name=l403 lab=mux1_1}
C {lab_pin.sym} 1020 240 0 0 {name=l404 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=M71 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 510 0 0 {name=l409 lab=mux2_1}
C {lab_pin.sym} 980 480 0 0 {name=l410 lab=VCODE1}
C {lab_pin.sym} 1020 450 0 0 {name=l411 lab=mux1_2}
C {lab_pin.sym} 1020 480 0 0 {name=l412 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=M73 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 750 0 0 {name=l417 lab=mux2_1}
C {lab_pin.sym} 980 720 0 0 {name=l418 lab=VCODEB1}
C {lab_pin.sym} 1020 690 0 0 {name=l419 lab=mux1_3}
C {lab_pin.sym} 1020 720 0 0 {name=l420 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=M75 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 990 0 0 {name=l425 lab=mux2_2}
C {lab_pin.sym} 980 960 0 0 {name=l426 lab=VCODE1}
C {lab_pin.sym} 1020 930 0 0 {name=l427 lab=mux1_4}
C {lab_pin.sym} 1020 960 0 0 {name=l428 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M77 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1230 0 0 {name=l433 lab=mux2_2}
C {lab_pin.sym} 980 1200 0 0 {name=l434 lab=VCODEB1}
C {lab_pin.sym} 1020 1170 0 0 {name=l435 lab=mux1_5}
C {lab_pin.sym} 1020 1200 0 0 {name=l436 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=M79 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1470 0 0 {name=l441 lab=mux2_3}
C {lab_pin.sym} 980 1440 0 0 {name=l442 lab=VCODE1}
C {lab_pin.sym} 1020 1410 0 0 {name=l443 lab=mux1_6}
C {lab_pin.sym} 1020 1440 0 0 {name=l444 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1680 0 0 {name=M81 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1710 0 0 {name=l449 lab=mux2_3}
C {lab_pin.sym} 980 1680 0 0 {name=l450 lab=VCODEB1}
C {lab_pin.sym} 1020 1650 0 0 {name=l451 lab=mux1_7}
C {lab_pin.sym} 1020 1680 0 0 {name=l452 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=M83 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1950 0 0 {name=l457 lab=mux2_4}
C {lab_pin.sym} 980 1920 0 0 {name=l458 lab=VCODE1}
C {lab_pin.sym} 1020 1890 0 0 {name=l459 lab=mux1_8}
C {lab_pin.sym} 1020 1920 0 0 {name=l460 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2160 0 0 {name=M85 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2190 0 0 {name=l465 lab=mux2_4}
C {lab_pin.sym} 980 2160 0 0 {name=l466 lab=VCODEB1}
C {lab_pin.sym} 1020 2130 0 0 {name=l467 lab=mux1_9}
C {lab_pin.sym} 1020 2160 0 0 {name=l468 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=M87 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2430 0 0 {name=l473 lab=mux2_5}
C {lab_pin.sym} 980 2400 0 0 {name=l474 lab=VCODE1}
C {lab_pin.sym} 1020 2370 0 0 {name=l475 lab=mux1_10}
C {lab_pin.sym} 1020 2400 0 0 {name=l476 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2640 0 0 {name=M89 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2670 0 0 {name=l481 lab=mux2_5}
C {lab_pin.sym} 980 2640 0 0 {name=l482 lab=VCODEB1}
C {lab_pin.sym} 1020 2610 0 0 {name=l483 lab=mux1_11}
C {lab_pin.sym} 1020 2640 0 0 {name=l484 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2880 0 0 {name=M91 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2910 0 0 {name=l489 lab=mux2_6}
C {lab_pin.sym} 980 2880 0 0 {name=l490 lab=VCODE1}
C {lab_pin.sym} 1020 2850 0 0 {name=l491 lab=mux1_12}
C {lab_pin.sym} 1020 2880 0 0 {name=l492 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3120 0 0 {name=M93 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3150 0 0 {name=l497 lab=mux2_6}
C {lab_pin.sym} 980 3120 0 0 {name=l498 lab=VCODEB1}
C {lab_pin.sym} 1020 3090 0 0 {name=l499 lab=mux1_13}
C {lab_pin.sym} 1020 3120 0 0 {name=l500 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3360 0 0 {name=M95 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3390 0 0 {name=l505 lab=mux2_7}
C {lab_pin.sym} 980 3360 0 0 {name=l506 lab=VCODE1}
C {lab_pin.sym} 1020 3330 0 0 {name=l507 lab=mux1_14}
C {lab_pin.sym} 1020 3360 0 0 {name=l508 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3600 0 0 {name=M97 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3630 0 0 {name=l513 lab=mux2_7}
C {lab_pin.sym} 980 3600 0 0 {name=l514 lab=VCODEB1}
C {lab_pin.sym} 1020 3570 0 0 {name=l515 lab=mux1_15}
C {lab_pin.sym} 1020 3600 0 0 {name=l516 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1040 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M99 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 30 0 0 {name=l521 lab=mux3_0}
C {lab_pin.sym} 1380 0 0 0 {name=l522 lab=VCODE2}
C {lab_pin.sym} 1420 -30 0 0 {name=l523 lab=mux2_0}
C {lab_pin.sym} 1420 0 0 0 {name=l524 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=M101 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 510 0 0 {name=l529 lab=mux3_0}
C {lab_pin.sym} 1380 480 0 0 {name=l530 lab=VCODEB2}
C {lab_pin.sym} 1420 450 0 0 {name=l531 lab=mux2_1}
C {lab_pin.sym} 1420 480 0 0 {name=l532 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=M103 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 990 0 0 {name=l537 lab=mux3_1}
C {lab_pin.sym} 1380 960 0 0 {name=l538 lab=VCODE2}
C {lab_pin.sym} 1420 930 0 0 {name=l539 lab=mux2_2}
C {lab_pin.sym} 1420 960 0 0 {name=l540 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1440 0 0 {name=M105 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1470 0 0 {name=l545 lab=mux3_1}
C {lab_pin.sym} 1380 1440 0 0 {name=l546 lab=VCODEB2}
C {lab_pin.sym} 1420 1410 0 0 {name=l547 lab=mux2_3}
C {lab_pin.sym} 1420 1440 0 0 {name=l548 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1920 0 0 {name=M107 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1950 0 0 {name=l553 lab=mux3_2}
C {lab_pin.sym} 1380 1920 0 0 {name=l554 lab=VCODE2}
C {lab_pin.sym} 1420 1890 0 0 {name=l555 lab=mux2_4}
C {lab_pin.sym} 1420 1920 0 0 {name=l556 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2400 0 0 {name=M109 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 2430 0 0 {name=l561 lab=mux3_2}
C {lab_pin.sym} 1380 2400 0 0 {name=l562 lab=VCODEB2}
C {lab_pin.sym} 1420 2370 0 0 {name=l563 lab=mux2_5}
C {lab_pin.sym} 1420 2400 0 0 {name=l564 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2880 0 0 {name=M111 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 2910 0 0 {name=l569 lab=mux3_3}
C {lab_pin.sym} 1380 2880 0 0 {name=l570 lab=VCODE2}
C {lab_pin.sym} 1420 2850 0 0 {name=l571 lab=mux2_6}
C {lab_pin.sym} 1420 2880 0 0 {name=l572 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3360 0 0 {name=M113 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 3390 0 0 {name=l577 lab=mux3_3}
C {lab_pin.sym} 1380 3360 0 0 {name=l578 lab=VCODEB2}
C {lab_pin.sym} 1420 3330 0 0 {name=l579 lab=mux2_7}
C {lab_pin.sym} 1420 3360 0 0 {name=l580 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1440 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M115 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 0 {name=l585 lab=mux4_0}
C {lab_pin.sym} 1780 0 0 0 {name=l586 lab=VCODE3}
C {lab_pin.sym} 1820 -30 0 0 {name=l587 lab=mux3_0}
C {lab_pin.sym} 1820 0 0 0 {name=l588 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=M117 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 990 0 0 {name=l593 lab=mux4_0}
C {lab_pin.sym} 1780 960 0 0 {name=l594 lab=VCODEB3}
C {lab_pin.sym} 1820 930 0 0 {name=l595 lab=mux3_1}
C {lab_pin.sym} 1820 960 0 0 {name=l596 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=M119 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1950 0 0 {name=l601 lab=mux4_1}
C {lab_pin.sym} 1780 1920 0 0 {name=l602 lab=VCODE3}
C {lab_pin.sym} 1820 1890 0 0 {name=l603 lab=mux3_2}
C {lab_pin.sym} 1820 1920 0 0 {name=l604 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1840 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=M121 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2910 0 0 {name=l609 lab=mux4_1}
C {lab_pin.sym} 1780 2880 0 0 {name=l610 lab=VCODEB3}
C {lab_pin.sym} 1820 2850 0 0 {name=l611 lab=mux3_3}
C {lab_pin.sym} 1820 2880 0 0 {name=l612 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 1840 2860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M123 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 30 0 0 {name=l617 lab=FB}
C {lab_pin.sym} 2180 0 0 0 {name=l618 lab=VCODE4}
C {lab_pin.sym} 2220 -30 0 0 {name=l619 lab=mux4_0}
C {lab_pin.sym} 2220 0 0 0 {name=l620 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 2240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1920 0 0 {name=M125 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 1950 0 0 {name=l625 lab=FB}
C {lab_pin.sym} 2180 1920 0 0 {name=l626 lab=VCODEB4}
C {lab_pin.sym} 2220 1890 0 0 {name=l627 lab=mux4_1}
C {lab_pin.sym} 2220 1920 0 0 {name=l628 lab=VDDA}
T {W=24, no NMOS needed at 0.9 V} 2240 1900 0 0 0.2 0.2 {}
