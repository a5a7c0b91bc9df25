* colmox agree: the transistors' two 256-cycle counts at the model's agreement point
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice
.include sensor.spice

* 10 kOhm at VDAC code 12 and ICODE 150 (mode 1), then the same after a -10 % gas step
.param rbase=10e3 gas_share={1/0.9-1} tpd=2u tstop=560u
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd_src 0 pwl(0 {vddd} {tpd} {vddd} {tpd+2n} 0)
rpd pd_src pd 1k
vstart1 start1 0 pwl(0 0 {tpd} 0 {tpd+2n} {vddd})
vmode1 mode1 0 0
vmode0 mode0 0 {vddd}
vlen len 0 0
vlow low 0 0
vhigh high 0 {vddd}
aicode [high low low high low high high low]
+ [d_icode7 d_icode6 d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0] to_logic
vvc4 vcode4 0 0
vvc3 vcode3 0 {vdd}
vvc2 vcode2 0 {vdd}
vvc1 vcode1 0 0
vvc0 vcode0 0 0

* The host answers the first DONE: it ramps the gas step in over 5 us, drops START and raises it
* again 10 us later.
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
ahost_out [d_start_pin] [start] to_pin
agas [d_answered] [gas] gas_ramp

.tran 50n {tstop} 0 50n
.control
save v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12)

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
let before = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level find v(count$b) at=$&t_read
  let before = before + (level gt 0.9) * 2^$b
end
let t_read = t_done2 + 2u
let after = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level find v(count$b) at=$&t_read
  let after = after + (level gt 0.9) * 2^$b
end
echo "count_before = $&before"
echo "count_after = $&after"
.endc
.end
