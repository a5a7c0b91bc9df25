* colmox count: 256-cycle ones count, IDAC off, 1.000 uA from a bench current source
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice

* pins: PD falls with START high, mode 1 (convert with ICODE), ICODE 0, 256 cycles
.param tpd=2u
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd_src 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0)
rpd pd_src pd 1k
vstart start 0 pwl(0 0 {tpd} 0 {tpd+2n} {vddd})
vmode1 mode1 0 0
vmode0 mode0 0 {vddd}
vlen len 0 0
vlow low 0 0
aicode [low low low low low low low low]
+ [d_icode7 d_icode6 d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0] to_logic
vvc4 vcode4 0 0
vvc3 vcode3 0 0
vvc2 vcode2 0 0
vvc1 vcode1 0 0
vvc0 vcode0 0 0

* input: bench current source with its output resistance and capacitance
iin vbench sns_bot 1u
rin sns_bot 0 100g
cin sns_bot 0 1p

.tran 50n 300u 0 {tmax}
.control
save v(done) v(fb_src) v(xcore.xint.snk_out) v(xcore.xint.xfb.xp) v(xcore.xint.xfb.xn)
+ @m.xcore.xint.xfb.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xint.xfb.xmsnk.msky130_fd_pr__nfet_01v8[id]
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
+ v(count9) v(count10) v(count11) v(count12)
* the count is read 2 us after DONE: stop 3 us after it
stop when v(done) > 0.9
run
let t_stop = time[length(time)-1] + 3u
delete all
stop when time > $&t_stop
resume

* the forced source cycle opens the conversion's feedback at the next CLK fall
meas tran t_src when v(fb_src)=0.9 rise=1
let fb_start = (floor(t_src/1u) + 0.5)*1u
echo "fb_start = $&fb_start"
meas tran t_done when v(done)=0.9 rise=1
let t_read = t_done + 2u
let seq_ones = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level find v(count$b) at=$&t_read
  let seq_ones = seq_ones + (level gt 0.9) * 2^$b
end
echo "seq_ones = $&seq_ones"

* each feedback device by its total drain current
let source = abs(@m.xcore.xint.xfb.xmsrc.msky130_fd_pr__pfet_01v8_lvt[id])
let sink = abs(@m.xcore.xint.xfb.xmsnk.msky130_fd_pr__nfet_01v8[id])
wrdata count.data v(xcore.xint.snk_out) v(xcore.xint.xfb.xp) v(xcore.xint.xfb.xn) source sink
.endc
.end
