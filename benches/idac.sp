* colmox idac: DC sweep of the 256 codes into the virtual ground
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
xbias vdda 0 ibias pd pdb boost vgp vcn vcp vcnf vcpf colmox_bias
xidac vdda 0 ibias vcn c7 c6 c5 c4 c3 c2 c1 c0 out colmox_idac

* the integrator's virtual ground
vout out 0 0.9

* code lines at the VDDA levels of the macro's buffers, from one swept code
vcode code 0 0
bc7 c7 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bc6 c6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bc5 c5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc0 c0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

.dc vcode 0 255 1
.control
run
wrdata idac.data i(vout)
.endc
.end
