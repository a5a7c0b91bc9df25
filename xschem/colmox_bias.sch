v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VGN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PD}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PDB}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=BOOST}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VGP}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VCN}
C {opin.sym} -400 -240 0 0 {name=p9 lab=VCP}
C {opin.sym} -400 -220 0 0 {name=p10 lab=VCNF}
C {opin.sym} -400 -200 0 0 {name=p11 lab=VCPF}
T {Every line here copies the IDAC gate line VGN, so nothing is self-biased. VCN and VCP put the common nodes of the steering pairs at the voltage of the devices they copy. VCNF and VCPF are copies for the feedback DAC's drivers, which kick them every cycle, so the IDAC's cascodes stay quiet.} -400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCLAMP L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=lMCLAMPd lab=VGN}
C {lab_pin.sym} -20 300 0 0 {name=lMCLAMPg lab=PD}
C {lab_pin.sym} 20 330 0 1 {name=lMCLAMPs lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=lMCLAMPb lab=VSSA}
T {gate line clamp, takes IBIAS in power-down} -20 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MBP L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=lMBPd lab=BOOSTB}
C {lab_pin.sym} 180 -200 0 0 {name=lMBPg lab=BOOST}
C {lab_pin.sym} 220 -230 0 1 {name=lMBPs lab=VDDA}
C {lab_pin.sym} 220 -200 0 1 {name=lMBPb lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MBN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lMBNd lab=BOOSTB}
C {lab_pin.sym} 180 300 0 0 {name=lMBNg lab=BOOST}
C {lab_pin.sym} 220 330 0 1 {name=lMBNs lab=NB}
C {lab_pin.sym} 220 300 0 1 {name=lMBNb lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MBOOST L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=lMBOOSTd lab=VGN}
C {lab_pin.sym} 380 -200 0 0 {name=lMBOOSTg lab=BOOSTB}
C {lab_pin.sym} 420 -230 0 1 {name=lMBOOSTs lab=VDDA}
C {lab_pin.sym} 420 -200 0 1 {name=lMBOOSTb lab=VDDA}
T {about 3 uA while BOOST is high} 380 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MCOPYP L=9.92 W=0.62 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=lMCOPYPd lab=VCP}
C {lab_pin.sym} 580 300 0 0 {name=lMCOPYPg lab=VGN}
C {lab_pin.sym} 620 330 0 1 {name=lMCOPYPs lab=VSSA}
C {lab_pin.sym} 620 300 0 1 {name=lMCOPYPb lab=VSSA}
T {5 units: 0.5 uA} 580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MDIODEP L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=lMDIODEPd lab=VCP}
C {lab_pin.sym} 580 -200 0 0 {name=lMDIODEPg lab=VCP}
C {lab_pin.sym} 620 -230 0 1 {name=lMDIODEPs lab=VDDA}
C {lab_pin.sym} 620 -200 0 1 {name=lMDIODEPb lab=VDDA}
T {narrow: VCP sits a saturation margin below the steering replica} 580 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MFEEDN L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=lMFEEDNd lab=VCN}
C {lab_pin.sym} 780 -200 0 0 {name=lMFEEDNg lab=VCP}
C {lab_pin.sym} 820 -230 0 1 {name=lMFEEDNs lab=VDDA}
C {lab_pin.sym} 820 -200 0 1 {name=lMFEEDNb lab=VDDA}
T {0.5 uA, copies MDIODEP} 780 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MREPN L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=lMREPNd lab=VCN}
C {lab_pin.sym} 780 150 0 0 {name=lMREPNg lab=VCN}
C {lab_pin.sym} 820 180 0 1 {name=lMREPNs lab=NA}
C {lab_pin.sym} 820 150 0 1 {name=lMREPNb lab=VSSA}
T {steering replica at the fbdac's density} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=MUNITN L=9.92 W=0.62 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=lMUNITNd lab=NA}
C {lab_pin.sym} 780 350 0 0 {name=lMUNITNg lab=NA}
C {lab_pin.sym} 820 380 0 1 {name=lMUNITNs lab=VSSA}
C {lab_pin.sym} 820 350 0 1 {name=lMUNITNb lab=VSSA}
T {5 units at 0.5 uA: Vgs equals VGN} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MCOPYN L=9.92 W=0.62 nf=1 mult=80 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=lMCOPYNd lab=Z}
C {lab_pin.sym} 980 350 0 0 {name=lMCOPYNg lab=VGN}
C {lab_pin.sym} 1020 380 0 1 {name=lMCOPYNs lab=VSSA}
C {lab_pin.sym} 1020 350 0 1 {name=lMCOPYNb lab=VSSA}
T {80 units: 8 uA, so this copy adds 0.3 % to the fbdac source's spread. Every copy of VGN is the array's single finger, repeated with mult: the kit's models give a many-finger device up to 20 % more current than its single fingers at the corners. mult shares one mismatch draw, which the kit scales down by the square root of mult} 980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MCASN L=0.5 W=32 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=lMCASNd lab=VGP}
C {lab_pin.sym} 980 150 0 0 {name=lMCASNg lab=VCN}
C {lab_pin.sym} 1020 180 0 1 {name=lMCASNs lab=Z}
C {lab_pin.sym} 1020 150 0 1 {name=lMCASNb lab=VSSA}
T {keeps MCOPYN's drain at VGN, at MREPN's density} 980 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MCASP L=0.5 W=32 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 1 {name=lMCASPd lab=VGP}
C {lab_pin.sym} 980 -150 0 0 {name=lMCASPg lab=VCP}
C {lab_pin.sym} 1020 -180 0 1 {name=lMCASPs lab=Y}
C {lab_pin.sym} 1020 -150 0 1 {name=lMCASPb lab=VDDA}
T {steering replica at the fbdac's density} 980 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MMIRP L=20 W=30 nf=8 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=lMMIRPd lab=Y}
C {lab_pin.sym} 980 -300 0 0 {name=lMMIRPg lab=VGP}
C {lab_pin.sym} 1020 -330 0 1 {name=lMMIRPs lab=VDDA}
C {lab_pin.sym} 1020 -300 0 1 {name=lMMIRPb lab=VDDA}
T {four fbdac sources: 8 uA at 0.26 V overdrive (tt), low Vt for headroom at 1.62 V. The pair's mismatch is about 0.4 %, for 15 pF on VGP} 980 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MCLN L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lMCLNd lab=VCN}
C {lab_pin.sym} 1180 300 0 0 {name=lMCLNg lab=PD}
C {lab_pin.sym} 1220 330 0 1 {name=lMCLNs lab=VSSA}
C {lab_pin.sym} 1220 300 0 1 {name=lMCLNb lab=VSSA}
T {power-down clamps} 1180 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MCLP L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=lMCLPd lab=VGP}
C {lab_pin.sym} 1180 -200 0 0 {name=lMCLPg lab=PDB}
C {lab_pin.sym} 1220 -230 0 1 {name=lMCLPs lab=VDDA}
C {lab_pin.sym} 1220 -200 0 1 {name=lMCLPb lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MCLV L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=lMCLVd lab=VCP}
C {lab_pin.sym} 1380 -200 0 0 {name=lMCLVg lab=PDB}
C {lab_pin.sym} 1420 -230 0 1 {name=lMCLVs lab=VDDA}
C {lab_pin.sym} 1420 -200 0 1 {name=lMCLVb lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CVCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=lcvcn1 lab=VCN}
C {lab_pin.sym} 1600 330 0 1 {name=lcvcn2 lab=VSSA}
T {0.8 pF holds VCN against the driver kicks} 1620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CVCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 1 {name=lcvcp1 lab=VDDA}
C {lab_pin.sym} 1800 -170 0 1 {name=lcvcp2 lab=VCP}
T {0.8 pF holds VCP} 1820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MCOPYPF L=9.92 W=0.62 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=lMCOPYPFd lab=VCPF}
C {lab_pin.sym} 1980 300 0 0 {name=lMCOPYPFg lab=VGN}
C {lab_pin.sym} 2020 330 0 1 {name=lMCOPYPFs lab=VSSA}
C {lab_pin.sym} 2020 300 0 1 {name=lMCOPYPFb lab=VSSA}
T {5 units: 0.5 uA} 1980 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MDIODEPF L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=lMDIODEPFd lab=VCPF}
C {lab_pin.sym} 1980 -200 0 0 {name=lMDIODEPFg lab=VCPF}
C {lab_pin.sym} 2020 -230 0 1 {name=lMDIODEPFs lab=VDDA}
C {lab_pin.sym} 2020 -200 0 1 {name=lMDIODEPFb lab=VDDA}
T {as MDIODEP} 1980 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MFEEDNF L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=lMFEEDNFd lab=VCNF}
C {lab_pin.sym} 2180 -200 0 0 {name=lMFEEDNFg lab=VCP}
C {lab_pin.sym} 2220 -230 0 1 {name=lMFEEDNFs lab=VDDA}
C {lab_pin.sym} 2220 -200 0 1 {name=lMFEEDNFb lab=VDDA}
T {as MFEEDN} 2180 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=MREPNF L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=lMREPNFd lab=VCNF}
C {lab_pin.sym} 2180 150 0 0 {name=lMREPNFg lab=VCNF}
C {lab_pin.sym} 2220 180 0 1 {name=lMREPNFs lab=NAF}
C {lab_pin.sym} 2220 150 0 1 {name=lMREPNFb lab=VSSA}
T {as MREPN} 2180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=MUNITNF L=9.92 W=0.62 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 320 0 1 {name=lMUNITNFd lab=NAF}
C {lab_pin.sym} 2180 350 0 0 {name=lMUNITNFg lab=NAF}
C {lab_pin.sym} 2220 380 0 1 {name=lMUNITNFs lab=VSSA}
C {lab_pin.sym} 2220 350 0 1 {name=lMUNITNFb lab=VSSA}
T {as MUNITN} 2180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MCLNF L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=lMCLNFd lab=VCNF}
C {lab_pin.sym} 2380 300 0 0 {name=lMCLNFg lab=PD}
C {lab_pin.sym} 2420 330 0 1 {name=lMCLNFs lab=VSSA}
C {lab_pin.sym} 2420 300 0 1 {name=lMCLNFb lab=VSSA}
T {power-down clamps} 2380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MCLVF L=1 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 1 {name=lMCLVFd lab=VCPF}
C {lab_pin.sym} 2380 -200 0 0 {name=lMCLVFg lab=PDB}
C {lab_pin.sym} 2420 -230 0 1 {name=lMCLVFs lab=VDDA}
C {lab_pin.sym} 2420 -200 0 1 {name=lMCLVFb lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CVCNF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 270 0 1 {name=lcvcnf1 lab=VCNF}
C {lab_pin.sym} 2600 330 0 1 {name=lcvcnf2 lab=VSSA}
T {1.8 pF takes the drivers' charge} 2620 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=CVCPF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 1 {name=lcvcpf1 lab=VDDA}
C {lab_pin.sym} 2800 -170 0 1 {name=lcvcpf2 lab=VCPF}
T {1.8 pF} 2820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=lMBN2d lab=NB}
C {lab_pin.sym} 2980 300 0 0 {name=lMBN2g lab=PDB}
C {lab_pin.sym} 3020 330 0 1 {name=lMBN2s lab=VSSA}
C {lab_pin.sym} 3020 300 0 1 {name=lMBN2b lab=VSSA}
T {BOOST is armed in power-down, so PDB gates it} 2980 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=lMBP2d lab=BOOSTB}
C {lab_pin.sym} 2980 -200 0 0 {name=lMBP2g lab=PDB}
C {lab_pin.sym} 3020 -230 0 1 {name=lMBP2s lab=VDDA}
C {lab_pin.sym} 3020 -200 0 1 {name=lMBP2b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MBEP L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=lMBEPd lab=BOOSTE}
C {lab_pin.sym} 3180 -200 0 0 {name=lMBEPg lab=BOOSTB}
C {lab_pin.sym} 3220 -230 0 1 {name=lMBEPs lab=VDDA}
C {lab_pin.sym} 3220 -200 0 1 {name=lMBEPb lab=VDDA}
T {BOOSTE for the NMOS switches} 3180 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MBEN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=lMBENd lab=BOOSTE}
C {lab_pin.sym} 3180 300 0 0 {name=lMBENg lab=BOOSTB}
C {lab_pin.sym} 3220 330 0 1 {name=lMBENs lab=VSSA}
C {lab_pin.sym} 3220 300 0 1 {name=lMBENb lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=MBSTOP L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 120 0 1 {name=lMBSTOPd lab=VGN}
C {lab_pin.sym} 3380 150 0 0 {name=lMBSTOPg lab=VGN}
C {lab_pin.sym} 3420 180 0 1 {name=lMBSTOPs lab=NSTOP}
C {lab_pin.sym} 3420 150 0 1 {name=lMBSTOPb lab=VSSA}
T {takes the boost as VGN nears its level, so the line settles from below (13 mV short at tt, 36 at ss_cold, 13 over at ff_hot)} 3380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 350 0 0 {name=MBSW L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 320 0 1 {name=lMBSWd lab=NSTOP}
C {lab_pin.sym} 3380 350 0 0 {name=lMBSWg lab=BOOSTE}
C {lab_pin.sym} 3420 380 0 1 {name=lMBSWs lab=VSSA}
C {lab_pin.sym} 3420 350 0 1 {name=lMBSWb lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MBVCP L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 120 0 1 {name=lMBVCPd lab=VCP}
C {lab_pin.sym} 3580 150 0 0 {name=lMBVCPg lab=VGN}
C {lab_pin.sym} 3620 180 0 1 {name=lMBVCPs lab=NVCP}
C {lab_pin.sym} 3620 150 0 1 {name=lMBVCPb lab=VSSA}
T {speeds VCP's first fall during the boost} 3580 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 350 0 0 {name=MSVCP L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 320 0 1 {name=lMSVCPd lab=NVCP}
C {lab_pin.sym} 3580 350 0 0 {name=lMSVCPg lab=BOOSTE}
C {lab_pin.sym} 3620 380 0 1 {name=lMSVCPs lab=VSSA}
C {lab_pin.sym} 3620 350 0 1 {name=lMSVCPb lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3800 150 0 0 {name=MBVCPF L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 120 0 1 {name=lMBVCPFd lab=VCPF}
C {lab_pin.sym} 3780 150 0 0 {name=lMBVCPFg lab=VGN}
C {lab_pin.sym} 3820 180 0 1 {name=lMBVCPFs lab=NVCPF}
C {lab_pin.sym} 3820 150 0 1 {name=lMBVCPFb lab=VSSA}
T {as for VCP} 3780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 350 0 0 {name=MSVCPF L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 320 0 1 {name=lMSVCPFd lab=NVCPF}
C {lab_pin.sym} 3780 350 0 0 {name=lMSVCPFg lab=BOOSTE}
C {lab_pin.sym} 3820 380 0 1 {name=lMSVCPFs lab=VSSA}
C {lab_pin.sym} 3820 350 0 1 {name=lMSVCPFb lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -150 0 0 {name=MBVCN L=1 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -120 0 1 {name=lMBVCNd lab=VCN}
C {lab_pin.sym} 3980 -150 0 0 {name=lMBVCNg lab=VCP}
C {lab_pin.sym} 4020 -180 0 1 {name=lMBVCNs lab=PVCN}
C {lab_pin.sym} 4020 -150 0 1 {name=lMBVCNb lab=VDDA}
T {speeds VCN's first rise during the boost} 3980 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -350 0 0 {name=MSVCN L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -320 0 1 {name=lMSVCNd lab=PVCN}
C {lab_pin.sym} 3980 -350 0 0 {name=lMSVCNg lab=BOOSTB}
C {lab_pin.sym} 4020 -380 0 1 {name=lMSVCNs lab=VDDA}
C {lab_pin.sym} 4020 -350 0 1 {name=lMSVCNb lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -150 0 0 {name=MBVCNF L=1 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -120 0 1 {name=lMBVCNFd lab=VCNF}
C {lab_pin.sym} 4180 -150 0 0 {name=lMBVCNFg lab=VCP}
C {lab_pin.sym} 4220 -180 0 1 {name=lMBVCNFs lab=PVCNF}
C {lab_pin.sym} 4220 -150 0 1 {name=lMBVCNFb lab=VDDA}
T {as for VCN} 4180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -350 0 0 {name=MSVCNF L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -320 0 1 {name=lMSVCNFd lab=PVCNF}
C {lab_pin.sym} 4180 -350 0 0 {name=lMSVCNFg lab=BOOSTB}
C {lab_pin.sym} 4220 -380 0 1 {name=lMSVCNFs lab=VDDA}
C {lab_pin.sym} 4220 -350 0 1 {name=lMSVCNFb lab=VDDA}
