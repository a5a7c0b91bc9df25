* colmox_vdac: resistor string and buffer; the string tap sets the buffer's gain
.subckt colmox_vdac VDDA VSSA VGN VREF PD PDB VCODE4 VCODE3 VCODE2 VCODE1 VCODE0 SNS_TOP
xstring VDDA VSSA SNS_TOP FB PD PDB VCODE4 VCODE3 VCODE2 VCODE1 VCODE0 colmox_vdac_string
xbuffer VDDA VSSA VGN PD PDB VREF FB SNS_TOP colmox_vdac_buffer

* wire loads: 2 fF + 0.1 fF/um
cw_fb FB VSSA 12f
cw_sns_top SNS_TOP VSSA 12f
.ends colmox_vdac
