* colmox comparator: input offset and hysteresis, from a coarse ramp of INT across VREF and a fine ramp at each flip
vdda vdda 0 {vdd}
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p
.include ../build/bench/clock.spice
rclk clk_src clk 100
vpd pd 0 0
xclk vdda 0 clk pd phi1 phi2 colmox_clkgen
xcmp vdda 0 phi1 vref int q qb colmox_comparator
cw_phi1 phi1 0 7f
cw_q q 0 5f

* Coarse ramp, 1 mV a cycle: VREF - 22 mV up to VREF + 22 mV at 48 us and back at 92 us.
* INT goes through 1 kOhm into 20 pF, so C_int holds it against kickback. Both transients stop
* before 100 us, beyond which the benches' clock file loses the inner corners of its edges.
vramp ramp 0 pwl(0 0.878 4u 0.878 48u 0.922 92u 0.878)
rint ramp int 1k
cint int 0 20p

.tran 50n 92.5u 0 50n
.control
save v(q) v(int) v(vref)

* Q is the decision (INT below VREF) from each rise of CLK, at whole microseconds. Near its
* threshold the SR latch can pulse the wrong way for a few nanoseconds, so Q is read on a 50 ns
* grid, which skips the pulse and keeps the settled decision that the retiming flop samples.
* On that grid din[20 k] is INT - VREF at strobe k, and a flip is placed halfway between its
* strobe's value and that of the strobe before.
run
linearize v(q) v(int) v(vref)
let din = v(int) - v(vref)
meas tran t_coarse_up when v(q)=0.9 fall=1 from=4.5u to=48.5u
meas tran t_coarse_down when v(q)=0.9 rise=1 from=48.5u to=92.5u

* A failed measure leaves its vector undefined, and the test below false, so that nothing more
* is simulated or printed
if t_coarse_up > 0 & t_coarse_down > 0
  let strobe_up = 20 * floor(t_coarse_up / 1u)
  let coarse_up = (din[strobe_up - 20] + din[strobe_up]) / 2
  let strobe_down = 20 * floor(t_coarse_down / 1u)
  let coarse_down = (din[strobe_down - 20] + din[strobe_down]) / 2

  * Fine ramps, 0.1 mV a cycle over 2 mV about each coarse flip: strobes 4 to 24 rising, 27 to
  * 47 falling. INT is parked at the coarse ramp's end first, so that Q enters each fine ramp from
  * the side it came from in the coarse one, whatever the hysteresis.
  let up_start = 0.9 + coarse_up - 1m
  let up_jump = up_start - 0.05m
  let up_end = up_start + 2m
  let down_start = 0.9 + coarse_down + 1m
  let down_jump = down_start + 0.05m
  let down_end = down_start - 2m
  alter @vramp[pwl] = [ 0 0.878 3.4u 0.878 3.5u $&up_jump 24u $&up_end 24.4u 0.922 26.4u 0.922 26.5u $&down_jump 47u $&down_end ]
  tran 50n 47.5u 0 50n
  linearize v(q) v(int) v(vref)
  let din = v(int) - v(vref)

  * A flip at the first strobe of a fine ramp, or none in it, leaves its measure without a crossing
  meas tran t_up when v(q)=0.9 fall=1 from=4.5u to=24.5u
  meas tran t_down when v(q)=0.9 rise=1 from=27.5u to=47.5u
  if t_up > 0 & t_down > 0
    let strobe_up = 20 * floor(t_up / 1u)
    let flip_up = (din[strobe_up - 20] + din[strobe_up]) / 2
    let strobe_down = 20 * floor(t_down / 1u)
    let flip_down = (din[strobe_down - 20] + din[strobe_down]) / 2
    let comparator_offset_v = (flip_up + flip_down) / 2
    let hysteresis_v = flip_up - flip_down
    echo "comparator_offset_v = $&comparator_offset_v"
    echo "hysteresis_v = $&hysteresis_v"
  end
end
.endc
.end
