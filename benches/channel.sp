* colmox channel: calibration and two 256-cycle conversions, 10 kOhm baseline, then -10 % gas
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice
.include sensor.spice

* 10 kOhm at VDAC code 12 (about 14.4 uA); the gas step adds 1/0.9 - 1 of the baseline conductance
.param rbase=10e3 gas_share={1/0.9-1} tpd=2u tstop=1015u
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd_src 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0)
rpd pd_src pd 1k
vstart1 start1 0 pwl(0 0 {tpd} 0 {tpd+2n} {vddd})
vmode1 mode1 0 0
vlen len 0 0
vvc4 vcode4 0 0
vvc3 vcode3 0 {vdd}
vvc2 vcode2 0 {vdd}
vvc1 vcode1 0 0
vvc0 vcode0 0 0

* The host answers the first DONE, whenever the calibration's length puts it: it ramps the gas
* step in over 5 us, asks for mode 1, drops START and raises it again 10 us later.
.model host_flop d_dff ic=0 clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
.model host_gate_and d_and rise_delay=1n fall_delay=1n
.model host_gate_or d_or rise_delay=1n fall_delay=1n
.model host_wait d_buffer rise_delay=10u fall_delay=1n
.model gas_ramp dac_bridge out_low=0 out_high={gas_share} t_rise=5u t_fall=5u
.model host_high d_pullup
ahigh d_high host_high
ahost d_high d_done NULL NULL d_answered d_waiting host_flop
await d_answered d_second host_wait
astart_in [start1] [d_start1] to_logic
afirst [d_start1 d_waiting] d_first host_gate_and
aboth [d_first d_second] d_start_pin host_gate_or
ahost_out [d_start_pin d_answered] [start mode0] to_pin
agas [d_answered] [gas] gas_ramp

* the host writes CAL back as ICODE for the second conversion
.model hold d_buffer rise_delay=1n fall_delay=1n
aicode7 d_idac7 d_icode7 hold
aicode6 d_idac6 d_icode6 hold
aicode5 d_idac5 d_icode5 hold
aicode4 d_idac4 d_icode4 hold
aicode3 d_idac3 d_icode3 hold
aicode2 d_idac2 d_icode2 hold
aicode1 d_idac1 d_icode1 hold
aicode0 d_idac0 d_icode0 hold

.tran 50n {tstop} 0 {tmax}
.meas tran rbase_ohm param='rbase'
.meas tran gas param='gas_share'
.control
set cells = ( xseg0 xseg1 xseg2 xseg3 xseg4 xseg5 xseg6 xseg7 xseg8 xseg9 xseg10 xseg11 xseg12 xseg13 xseg14 xbin3 xbin2 xbin1 xbin0 )
foreach cell $cells
  save @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end
save v(done) v(sns_top) v(sns_bot) v(xcore.int) v(fb_src) v(xcore.xint.snk_out)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
+ v(count9) v(count10) v(count11) v(count12)
+ v(idac0) v(idac1) v(idac2) v(idac3) v(idac4) v(idac5) v(idac6) v(idac7)

* stop 3 us after the second DONE
stop when v(done) > 0.9
run
delete all
stop when v(done) < 0.9
resume
delete all
stop when v(done) > 0.9
resume
let t_stop = time[length(time)-1] + 3u
delete all
stop when time > $&t_stop
resume
shell sh $ROOT/benches/cpu_seconds.sh
let sim_cycles = floor(tran1.time[length(tran1.time)-1]/1u)
echo "sim_cycles = $&sim_cycles"

meas tran t_done1 when v(done)=0.9 rise=1
meas tran t_done2 when v(done)=0.9 rise=2
let t_read = t_done1 + 2u
let cal_code = 0
foreach b 0 1 2 3 4 5 6 7
  meas tran level find v(idac$b) at=$&t_read
  let cal_code = cal_code + (level gt 0.9) * 2^$b
end
let first = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level find v(count$b) at=$&t_read
  let first = first + (level gt 0.9) * 2^$b
end
let t_read = t_done2 + 2u
let second = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level find v(count$b) at=$&t_read
  let second = second + (level gt 0.9) * 2^$b
end
echo "cal_code = $&cal_code"
echo "count1 = $&first"
echo "count2 = $&second"

* sensor voltage during the first conversion, INT's range over both
let t_from1 = t_done1 - 256u
let t_from2 = t_done2 - 256u
let sensor_voltage = v(sns_top) - v(sns_bot)
meas tran vsensor1 avg sensor_voltage from=$&t_from1 to=$&t_done1
meas tran int_min1 min v(xcore.int) from=$&t_from1 to=$&t_done1
meas tran int_max1 max v(xcore.int) from=$&t_from1 to=$&t_done1
meas tran int_min2 min v(xcore.int) from=$&t_from2 to=$&t_done2
meas tran int_max2 max v(xcore.int) from=$&t_from2 to=$&t_done2

* the first conversion's forced source cycle opens its feedback at the next CLK fall
meas tran t_src1 when v(fb_src)=0.9 rise=last from=0 to=$&t_done1
let fb_start1 = (floor(t_src1/1u) + 0.5)*1u
echo "fb_start1 = $&fb_start1"

* IDAC output and SNS_TOP against the feedback state, for colmox.channel
let idac_out = 0
foreach cell $cells
  let idac_out = idac_out + @m.xcore.xidac.{$cell}.xmout.msky130_fd_pr__nfet_01v8[id]
end
wrdata channel.data v(xcore.xint.snk_out) v(sns_top) idac_out
.endc
.end
