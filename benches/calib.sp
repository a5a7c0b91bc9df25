* colmox calib: START at PD release, calibration, then the residual current at the virtual ground
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice
.include sensor.spice

* VDAC code 12 for 10 kOhm, 31 for the larger baselines: at most 15 uA
.param rbase=10e3 tpd=2u tstop=490u
.param code={rbase < 50e3 ? 12 : 31}
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd_src 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0)
rpd pd_src pd 1k
vstart start 0 pwl(0 0 {tpd} 0 {tpd+2n} {vddd})
vmode1 mode1 0 {vddd}
vmode0 mode0 0 0
vlen len 0 0
vgas gas 0 0
vlow low 0 0
aicode [low low low low low low low low]
+ [d_icode7 d_icode6 d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0] to_logic
vvc4 vcode4 0 {vdd*floor(code/16)}
vvc3 vcode3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vvc2 vcode2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vvc1 vcode1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vvc0 vcode0 0 {vdd*(code-2*floor(code/2))}

.tran 50n {tstop} 0 {tmax}
.control
save v(done) v(rst_int) v(sns_bot) v(vref) i(vsense)
+ v(idac0) v(idac1) v(idac2) v(idac3) v(idac4) v(idac5) v(idac6) v(idac7)
set cells = ( xseg0 xseg1 xseg2 xseg3 xseg4 xseg5 xseg6 xseg7 xseg8 xseg9 xseg10 xseg11 xseg12 xseg13 xseg14 xbin3 xbin2 xbin1 xbin0 )
foreach cell $cells
  save @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end

* Rejected steps end early, so the search's length follows the code: stop 13 us after DONE
stop when v(done) > 0.9
run
let t_stop = time[length(time)-1] + 13u
delete all
stop when time > $&t_stop
resume

* IDAC current into SNS_BOT: the output devices of its steering cells
let idac_out = 0
foreach cell $cells
  let idac_out = idac_out + @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end

* after DONE the integrator is held in reset and the feedback is dumped
meas tran t_done when v(done)=0.9 rise=1
let t_from = t_done + 3u
let t_to = t_done + 13u
let cal_code = 0
foreach b 0 1 2 3 4 5 6 7
  meas tran level find v(idac$b) at=$&t_from
  let cal_code = cal_code + (level gt 0.9) * 2^$b
end
echo "cal_code = $&cal_code"
meas tran i_sensor avg i(vsense) from=$&t_from to=$&t_to
meas tran i_idac avg idac_out from=$&t_from to=$&t_to
let residual_na = abs(i_sensor - i_idac) * 1e9

* each step's trial code and decision, and SNS_BOT just before its reset opens (the forced source
* starts at that edge) against SNS_BOT in the final reset; a step's decision shows in the next
* step's code
let sns_bot_offset = v(sns_bot) - v(vref)
meas tran settled avg sns_bot_offset from=$&t_from to=$&t_to
let sns_bot_start_mv = 0
foreach step 1 2 3 4 5 6 7 8
  meas tran t_open when v(rst_int)=0.9 fall=$step
  let t_next = t_from
  if $step lt 8
    let next_step = $step + 1
    meas tran t_next when v(rst_int)=0.9 fall=$&next_step
  end
  let code = 0
  let next_code = 0
  foreach b 0 1 2 3 4 5 6 7
    meas tran level find v(idac$b) at=$&t_open
    let code = code + (level gt 0.9) * 2^$b
    meas tran level find v(idac$b) at=$&t_next
    let next_code = next_code + (level gt 0.9) * 2^$b
  end
  let tried = 2^(8 - $step)
  let kept = floor(next_code / tried) - 2 * floor(next_code / (2 * tried))
  let t_start = t_open - 50n
  meas tran start_offset find sns_bot_offset at=$&t_start
  let start_mv = (start_offset - settled) * 1e3
  let worse = abs(start_mv) gt sns_bot_start_mv
  let sns_bot_start_mv = sns_bot_start_mv + worse * (abs(start_mv) - sns_bot_start_mv)
  echo "step{$step}_code = $&code"
  echo "step{$step}_kept = $&kept"
  echo "step{$step}_sns_bot_mv = $&start_mv"
end
echo "residual_na = $&residual_na"
echo "sns_bot_start_mv = $&sns_bot_start_mv"
.endc
.end
