* colmox wake: PD falling to the first valid comparator decision
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice
.include sensor.spice

* 10 kOhm at VDAC code 12, a conversion with ICODE 150 requested as PD falls
* the settled values come from the last 60 of at least 80 converting cycles
.param rbase=10e3 tpd=5u tstop=100u
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd_src 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0)
rpd pd_src pd 1k
vstart start 0 pwl(0 0 {tpd} 0 {tpd+2n} {vddd})
vmode1 mode1 0 0
vmode0 mode0 0 {vddd}
vlen len 0 0
vgas gas 0 0
vlow low 0 0
vhigh high 0 {vddd}
aicode [high low low high low high high low]
+ [d_icode7 d_icode6 d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0] to_logic
vvc4 vcode4 0 0
vvc3 vcode3 0 {vdd}
vvc2 vcode2 0 {vdd}
vvc1 vcode1 0 0
vvc0 vcode0 0 0

.tran 50n {tstop} 0 {tmax}
.control
set cells = ( xseg0 xseg1 xseg2 xseg3 xseg4 xseg5 xseg6 xseg7 xseg8 xseg9 xseg10 xseg11 xseg12 xseg13 xseg14 xbin3 xbin2 xbin1 xbin0 )
foreach cell $cells
  save @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end
save v(sns_top) v(xcore.xint.rsti) v(pd) v(fb_en) v(fb_src) v(bit) @m.xcore.xint.xfb.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xint.xfb.xmsnk.msky130_fd_pr__nfet_01v8[id]
run

* currents into SNS_BOT and SNS_TOP, for the settling in colmox.posts
let idac_out = 0
foreach cell $cells
  let idac_out = idac_out + @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end
let source = abs(@m.xcore.xint.xfb.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id])
let sink = abs(@m.xcore.xint.xfb.xmsnk.msky130_fd_pr__nfet_01v8[id])
wrdata wake.data idac_out source sink v(sns_top) v(xcore.xint.rsti) v(pd) v(fb_en) v(fb_src) v(bit)
.endc
.end
