* colmox comparator: input offset, from a slow ramp of INT across VREF and back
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

* INT rises 0.1 mV a cycle from VREF - 4 mV, then falls back; C_int holds it against kickback
vramp ramp 0 pwl(0 0.896 80u 0.904 160u 0.896)
rint ramp int 1k
cint int 0 20p

.tran 50n 161u 0 50n
.control
run
* Q is the decision (INT below VREF) from each rise of CLK, at whole microseconds.
meas tran t_up when v(q)=0.9 fall=1 from=5u
meas tran t_down when v(q)=0.9 rise=1 from=80u
let strobe_up = floor(t_up / 1u) * 1u
let strobe_down = floor(t_down / 1u) * 1u
let slope = 0.008 / 80u
let flip_up = 0.896 + slope * strobe_up - 0.05m
let flip_down = 0.904 - slope * (strobe_down - 80u) + 0.05m
let comparator_offset_v = (flip_up + flip_down) / 2 - 0.9
let hysteresis_v = flip_up - flip_down
echo "comparator_offset_v = $&comparator_offset_v"
echo "hysteresis_v = $&hysteresis_v"
.endc
.end
