* colmox_integrator: amplifier, capacitor, comparator, clocks, retiming and feedback DAC
.subckt colmox_integrator VDDA VSSA VGN VGP VCN VCP VREF SNS_BOT INT CLK PD PDB FB_EN FB_SRC RST_IN BIT
xota VDDA VSSA VGN PD PDB VREF SNS_BOT INT colmox_ota
xcap VDDA VSSA SNS_BOT INT RSTI RSTIB colmox_intcap
xcmp VDDA VSSA PHI1 VREF INT Q QB colmox_comparator
xclk VDDA VSSA CLK PD PHI1 PHI2 colmox_clkgen
xret VDDA VSSA VCN VCP PDB PHI2 Q FB_EN FB_SRC RST_IN BIT RSTI RSTIB SRC_OUT SRC_DUMP SNK_OUT SNK_DUMP colmox_retime
xfb VDDA VSSA VGN VGP SRC_OUT SRC_DUMP SNK_OUT SNK_DUMP SNS_BOT colmox_fbdac

* wire loads: 2 fF + 0.1 fF/um
cw_int INT VSSA 12f
cw_sns_bot SNS_BOT VSSA 22f
cw_phi1 PHI1 VSSA 7f
cw_phi2 PHI2 VSSA 7f
cw_q Q VSSA 5f
cw_rsti RSTI VSSA 7f
cw_rstib RSTIB VSSA 7f
cw_src_out SRC_OUT VSSA 5f
cw_src_dump SRC_DUMP VSSA 5f
cw_snk_out SNK_OUT VSSA 5f
cw_snk_dump SNK_DUMP VSSA 5f
.ends colmox_integrator
