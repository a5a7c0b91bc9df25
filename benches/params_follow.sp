* colmox follow: SNS_TOP and the IDAC current against a converting channel's feedback pattern
* The integrator's input is its admittance at mid frequencies, gm to VREF, and the feedback DAC
* is a current pattern (follow_pattern.spice, written beside the deck, one state a cycle from the
* CLK fall at 0.5 us), so SNS_BOT moves as it does in conversion.
.option bypass=0

.include ../spice/colmox_idac.spice
.include ../spice/colmox_vdac.spice

vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p
vbench vbench 0 1.8
ibias vbench ibias 1u
ribias vbench ibias 10g
xref vdda 0 ibias pdb vgn colmox_ref_mirror
xbias vdda 0 vgn pd pdb boost vgp vcn vcp vcnf vcpf colmox_bias

* VDAC code 12, IDAC code 150, 10 kOhm sensor with its shunt capacitance
xvdac vdda 0 vgn vref pd pdb low vdd_code vdd_code low low sns_top colmox_vdac
xidac vdda 0 vgn vcn vdd_code low low vdd_code low vdd_code vdd_code low idac_out colmox_idac
vlow low 0 0
vhigh vdd_code 0 {vdd}
vidac idac_out sns_bot 0
rsensor sns_top sns_bot 10k
csensor sns_top sns_bot 20p
cw_sns_bot sns_bot 0 32f

* virtual ground and feedback
.include follow_pattern.spice
vhold hold 0 0.9
rgm sns_bot hold {1/gm}

.tran 50n {follow_stop} 0 50n
.control
run
wrdata follow.data v(sns_top) i(vidac)
.endc
.end
