* colmox noise: input-referred current noise at 100 kOhm, weighted by a 4096-cycle conversion
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice

* KLU gives wrong .noise results in ngspice, and device bypass lets the DC operating point settle
* on a false one (decoder outputs at mid-rail), so this deck turns both off.
.option sparse bypass=0

vdda vdda 0 {vdd}
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p
vbench vbench 0 1.8
ibias vbench ibias 1u
ribias vbench ibias 10g

* static controls: awake, reset open, feedback dumped, CLK low
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vclk clk 0 0
vlow low 0 0
xref vdda 0 ibias pdb vgn colmox_ref_mirror
xbias vdda 0 vgn pd pdb boost vgp vcn vcp vcnf vcpf colmox_bias
xint vdda 0 vgn vgp vcnf vcpf vref sns_bot int clk pd pdb low low low bit colmox_integrator

* VDAC code 31 (1.4 V) and IDAC code 50 for the 5 uA baseline of 100 kOhm
vc4 vcode4 0 {vdd}
vc3 vcode3 0 {vdd}
vc2 vcode2 0 {vdd}
vc1 vcode1 0 {vdd}
vc0 vcode0 0 {vdd}
xvdac vdda 0 vgn vref pd pdb vcode4 vcode3 vcode2 vcode1 vcode0 sns_top colmox_vdac
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 {vdd}
vd0 d0 0 0
xidac vdda 0 vgn vcn d7 d6 d5 d4 d3 d2 d1 d0 sns_bot colmox_idac

* sensor, and the input current source that the noise is referred to
rsensor sns_top sns_bot 100k
csensor sns_top sns_bot 20p
iin 0 sns_bot dc 0 ac 1

* The inductor gives the integrator its DC operating point and is open at every frequency used.
lbias int sns_bot 1e12

.control
* .noise needs a true operating point: the gate line near 0.66 V and INT near VREF
op
let gate_line = v(vgn)
let int_offset = abs(v(int) - 0.9)
echo "op_gate_line_v = $&gate_line"
echo "op_int_offset_v = $&int_offset"
if (gate_line gt 0.5) & (gate_line lt 0.9) & (int_offset lt 0.1)
  noise v(int) iin dec 20 1 10meg 1
  setplot noise1
  set filetype=ascii
  write noise.raw
  let x = pi * frequency * 4096u
  let weight = (sin(x) / x)^2
  let density = inoise_spectrum^2 * weight
  let total = integ(density)
  let in_na = sqrt(total[length(total) - 1]) * 1e9
  echo "in_na = $&in_na"
else
  echo "noise: no valid operating point, so no estimate"
end
.endc
.end
