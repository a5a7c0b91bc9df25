* colmox idac: DC currents of the 256 codes into the virtual ground, from 31 code points
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0

.include ../spice/colmox_idac.spice

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vbench vbench 0 1.8
ibias vbench ibias 1u
ribias vbench ibias 10g
xref vdda 0 ibias pdb vgn colmox_ref_mirror
xbias vdda 0 vgn pd pdb boost vgp vcn vcp vcnf vcpf colmox_bias
xidac vdda 0 vgn vcn c7 c6 c5 c4 c3 c2 c1 c0 out colmox_idac

* the integrator's virtual ground
vout out 0 0.9

* Steps 0 to 15 set the upper nibble alone (codes 0, 16 .. 240), steps 16 to 30 the lower
* nibble alone (codes 1 .. 15). Every cell sinks into the same held node from its own source and
* steers to VDDA or OUT, so a code's current is the sum of its nibbles' currents less code 0's.
.func code_at(step) {step < 15.5 ? 16*step : step - 15}
vstep step 0 0
bcode code 0 v=code_at(v(step))
rcode code 0 1meg

* code lines at the VDDA levels of the macro's buffers
bc7 c7 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bc6 c6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bc5 c5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc0 c0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

.dc vstep 0 30 1
.control
run

* nibble currents
let i_step = i(vout)
let i_zero = i_step[0]
let i_high = i_step[0,15]
let i_low = vector(16)
let i_low[0] = i_zero
let j = 1
while j < 16
  let i_low[j] = i_step[15 + j]
  let j = j + 1
end

* every code, written against the code as its scale
let code = vector(256)
let i_out = vector(256)
let n = 0
while n < 256
  let high = floor(n / 16)
  let low = n - 16 * high
  let i_out[n] = i_high[high] + i_low[low] - i_zero
  let n = n + 1
end
setscale code
wrdata idac.data i_out
.endc
.end
