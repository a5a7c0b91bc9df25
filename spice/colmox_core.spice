* colmox_core: the analog macro; every line from the sequencer enters through a kit buffer on VDDA
.subckt colmox_core VDDA VSSA VREF IBIAS CLK PD VCODE4 VCODE3 VCODE2 VCODE1 VCODE0
+ IDAC7 IDAC6 IDAC5 IDAC4 IDAC3 IDAC2 IDAC1 IDAC0 RST_INT FB_EN FB_SRC BOOST BIT SNS_TOP SNS_BOT

* power-down
xbpd PD VSSA VSSA VDDA VDDA PD_A sky130_fd_sc_hd__buf_1
xipd PD VSSA VSSA VDDA VDDA PDB_A sky130_fd_sc_hd__inv_1

* sequencer lines
xbc7 IDAC7 VSSA VSSA VDDA VDDA C7 sky130_fd_sc_hd__buf_1
xbc6 IDAC6 VSSA VSSA VDDA VDDA C6 sky130_fd_sc_hd__buf_1
xbc5 IDAC5 VSSA VSSA VDDA VDDA C5 sky130_fd_sc_hd__buf_1
xbc4 IDAC4 VSSA VSSA VDDA VDDA C4 sky130_fd_sc_hd__buf_1
xbc3 IDAC3 VSSA VSSA VDDA VDDA C3 sky130_fd_sc_hd__buf_1
xbc2 IDAC2 VSSA VSSA VDDA VDDA C2 sky130_fd_sc_hd__buf_1
xbc1 IDAC1 VSSA VSSA VDDA VDDA C1 sky130_fd_sc_hd__buf_1
xbc0 IDAC0 VSSA VSSA VDDA VDDA C0 sky130_fd_sc_hd__buf_1
xbrst RST_INT VSSA VSSA VDDA VDDA RST_A sky130_fd_sc_hd__buf_1
xben FB_EN VSSA VSSA VDDA VDDA EN_A sky130_fd_sc_hd__buf_1
xbsrc FB_SRC VSSA VSSA VDDA VDDA SRC_A sky130_fd_sc_hd__buf_1
xbboost BOOST VSSA VSSA VDDA VDDA BOOST_A sky130_fd_sc_hd__buf_1

* blocks
xref VDDA VSSA IBIAS PDB_A VGN colmox_ref_mirror
xbias VDDA VSSA VGN PD_A PDB_A BOOST_A VGP VCN VCP VCNF VCPF colmox_bias
xidac VDDA VSSA VGN VCN C7 C6 C5 C4 C3 C2 C1 C0 SNS_BOT colmox_idac
xint VDDA VSSA VGN VGP VCNF VCPF VREF SNS_BOT INT CLK PD_A PDB_A EN_A SRC_A RST_A BIT colmox_integrator
xvdac VDDA VSSA VGN VREF PD_A PDB_A VCODE4 VCODE3 VCODE2 VCODE1 VCODE0 SNS_TOP colmox_vdac

* wire loads: 2 fF + 0.1 fF/um
cw_ibias IBIAS VSSA 12f
cw_vgn VGN VSSA 52f
cw_vgp VGP VSSA 32f
cw_vcn VCN VSSA 32f
cw_vcp VCP VSSA 32f
cw_vcnf VCNF VSSA 22f
cw_vcpf VCPF VSSA 22f
cw_vref VREF VSSA 42f
cw_sns_bot SNS_BOT VSSA 32f
cw_sns_top SNS_TOP VSSA 22f
cw_clk CLK VSSA 12f
cw_pd_a PD_A VSSA 42f
cw_pdb_a PDB_A VSSA 42f
.ends colmox_core
