* colmox integrator: amplifier DC gain and the virtual ground's admittance, for the model
.include ../spice/colmox_idac.spice
.include ../spice/colmox_integrator.spice
.include ../spice/colmox_vdac.spice

* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0

vdda vdda 0 {vdd}
vref vref_src 0 0.9 ac 0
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

* the channel bench's sensor (VDAC code 12, 10 kOhm) at IDAC code 150
vc4 vcode4 0 0
vc3 vcode3 0 {vdd}
vc2 vcode2 0 {vdd}
vc1 vcode1 0 0
vc0 vcode0 0 0
xvdac vdda 0 vgn vref pd pdb vcode4 vcode3 vcode2 vcode1 vcode0 sns_top colmox_vdac
vd7 d7 0 {vdd}
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 0
xidac vdda 0 vgn vcn d7 d6 d5 d4 d3 d2 d1 d0 sns_bot colmox_idac
rsensor sns_top sns_bot 10k
csensor sns_top sns_bot 20p
iin 0 sns_bot dc 0 ac 0

* The inductor gives the integrator its DC operating point and is open at every frequency used.
lbias int sns_bot 1e12

.control
op
let int_offset = abs(v(int) - 0.9)
echo "op_int_offset_v = $&int_offset"

* gain with the loop closed only through lbias
alter @vref[acmag] = 1
ac dec 5 0.01 0.1
let gain = mag(v(int) / (v(vref) - v(sns_bot)))
let ota_gain = gain[0]
echo "ota_gain = $&ota_gain"

* Between the loop's corners the node's admittance is real and near the amplifier's gm; the
* sensor's own conductance is taken off.
alter @vref[acmag] = 0
alter @iin[acmag] = 1
ac lin 1 100k 100k
let admittance = 1 / v(sns_bot)
let ota_gm_s = real(admittance) - 1 / 10k
let admittance_phase_deg = cph(admittance) * 180 / pi
echo "ota_gm_s = $&ota_gm_s"
echo "admittance_phase_deg = $&admittance_phase_deg"

* The amplifier's output current, gm times the node's move, charges C_int (and INT's few fF of load).
let c_int_f = ota_gm_s * mag(v(sns_bot)) / (2 * pi * 100k * mag(v(int)))
echo "c_int_f = $&c_int_f"
.endc
.end
