* colmox IDAC segment currents and VDAC levels at DC, for the model
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0

.include ../spice/colmox_idac.spice
.include ../spice/colmox_vdac.spice

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vref vref_src 0 0.9
rref vref_src vref 1k
vbench vbench 0 1.8
ibias vbench ibias 1u
ribias vbench ibias 10g
xref vdda 0 ibias pdb vgn colmox_ref_mirror
xbias vdda 0 vgn pd pdb boost vgp vcn vcp vcnf vcpf colmox_bias

* IDAC into the held virtual ground. Steps 0 to 15 set the upper nibble alone (codes 0, 16 ..
* 240), steps 16 to 19 the binary cells alone (codes 1, 2, 4, 8).
xidac vdda 0 vgn vcn c7 c6 c5 c4 c3 c2 c1 c0 out colmox_idac
vout out 0 0.9
.func code_at(step) {step < 15.5 ? 16*step : 2**(step - 16)}
vstep step 0 0
bcode code 0 v=code_at(v(step))
rcode code 0 1meg
bc7 c7 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bc6 c6 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bc5 c5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc0 c0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))

* VDAC with the 10 kOhm sensor to its own held virtual ground
xvdac vdda 0 vgn vref pd pdb v4 v3 v2 v1 v0 sns_top colmox_vdac
rsensor sns_top bot 10k
vbot bot 0 0.9
vvcode vcode 0 0
bv4 v4 0 v={vdd}*(floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32))
bv3 v3 0 v={vdd}*(floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16))
bv2 v2 0 v={vdd}*(floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8))
bv1 v1 0 v={vdd}*(floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4))
bv0 v0 0 v={vdd}*(floor(v(vcode)+0.5) - 2*floor((v(vcode)+0.5)/2))

.control
* the held node delivers what the IDAC sinks
dc vstep 0 19 1
let sunk = -i(vout)
let thermometer = vector(15)
let k = 0
while k < 15
  let thermometer[k] = sunk[k + 1] - sunk[k]
  let k = k + 1
end
let binary = vector(4)
let binary[0] = sunk[19] - sunk[0]
let binary[1] = sunk[18] - sunk[0]
let binary[2] = sunk[17] - sunk[0]
let binary[3] = sunk[16] - sunk[0]
let idac_zero_a = sunk[0]
echo "idac_zero_a = $&idac_zero_a"
print thermometer > idac_thermometer.txt
print binary > idac_binary.txt

dc vvcode 0 31 1
print v(sns_top) > vdac.txt
let top12 = v(sns_top)[12]
echo "vdac12_v = $&top12"
.endc
.end
