* colmox_idac: decoder, unit array and one steering cell per segment
.subckt colmox_idac VDDA VSSA VGN VCN D7 D6 D5 D4 D3 D2 D1 D0 OUT
xdecode VDDA VSSA D7 D6 D5 D4 S0 S1 S2 S3 S4 S5 S6 S8 S9 S10 S11 S12 S13 S14 colmox_idac_decode
xarray VSSA VGN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B3 B2 B1 B0 colmox_idac_array

* thermometer segments; segment 7 is on exactly while D7 is
xseg0 VDDA VSSA VCN S0 T0 OUT colmox_idac_switch
xseg1 VDDA VSSA VCN S1 T1 OUT colmox_idac_switch
xseg2 VDDA VSSA VCN S2 T2 OUT colmox_idac_switch
xseg3 VDDA VSSA VCN S3 T3 OUT colmox_idac_switch
xseg4 VDDA VSSA VCN S4 T4 OUT colmox_idac_switch
xseg5 VDDA VSSA VCN S5 T5 OUT colmox_idac_switch
xseg6 VDDA VSSA VCN S6 T6 OUT colmox_idac_switch
xseg7 VDDA VSSA VCN D7 T7 OUT colmox_idac_switch
xseg8 VDDA VSSA VCN S8 T8 OUT colmox_idac_switch
xseg9 VDDA VSSA VCN S9 T9 OUT colmox_idac_switch
xseg10 VDDA VSSA VCN S10 T10 OUT colmox_idac_switch
xseg11 VDDA VSSA VCN S11 T11 OUT colmox_idac_switch
xseg12 VDDA VSSA VCN S12 T12 OUT colmox_idac_switch
xseg13 VDDA VSSA VCN S13 T13 OUT colmox_idac_switch
xseg14 VDDA VSSA VCN S14 T14 OUT colmox_idac_switch

* binary cells
xbin3 VDDA VSSA VCN D3 B3 OUT colmox_idac_switch
xbin2 VDDA VSSA VCN D2 B2 OUT colmox_idac_switch
xbin1 VDDA VSSA VCN D1 B1 OUT colmox_idac_switch
xbin0 VDDA VSSA VCN D0 B0 OUT colmox_idac_switch

* wire loads: 2 fF + 0.1 fF/um
cw_out OUT VSSA 32f
cw_vcn VCN VSSA 22f
.ends colmox_idac
