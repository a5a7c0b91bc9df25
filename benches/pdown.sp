* colmox pdown: analog supply current in power-down with CLK running
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice
.include ../spice/colmox_core.spice
.include harness.spice
.include sensor.spice

.param rbase=10e3 tstop=22u
vrst rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.11u 0 0.4u 0 0.41u {vddd})
vpd pd 0 {vddd}
vstart start 0 0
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
save i(vdda)
run
meas tran i_vdda avg i(vdda) from=12u to=22u
let ipd_ua = abs(i_vdda) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
