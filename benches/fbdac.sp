* colmox fbdac: feedback DAC currents into the held virtual ground, and the leakage there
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

* IDAC off, on the same node, so that its switches' leakage counts
vlow low 0 0
xidac vdda 0 vgn vcn low low low low low low low low sns_bot colmox_idac

* retiming flop, steering drivers and the DAC, as in the integrator
xret vdda 0 vcnf vcpf pdb phi2 q fb_en fb_src rst_in bit rsti rstib src_out src_dump snk_out snk_dump
+ colmox_retime
xfb vdda 0 vgn vgp src_out src_dump snk_out snk_dump sns_bot colmox_fbdac
cw_src_out src_out 0 5f
cw_src_dump src_dump 0 5f
cw_snk_out snk_out 0 5f
cw_snk_dump snk_dump 0 5f

* the integrator's virtual ground
vbot sns_bot 0 0.9

* States, 4 us each: forced source, sink (bit 1 clocked in), source (bit 0), all dumped.
* PHI2 clocks Q into the flop at 4.5 and 8.5 us with 0.2 ns edges, as the clock generator gives
* it (10 to 90 % in 0.18 ns rising and 0.22 ns falling, wake deck at tt). The flop is a standard
* cell: 10 ns edges let its slave fight its master through both half-open transmission gates, and
* one mismatch sample lost the bit.
vrst rst_in 0 0
vfbsrc fb_src 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
vfben fb_en 0 pwl(0 {vdd} 12u {vdd} 12.01u 0)
vq q 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
vphi2 phi2 0 pwl(0 0 4.5u 0 4.5002u {vdd} 5u {vdd} 5.0002u 0 8.5u 0 8.5002u {vdd} 9u {vdd} 9.0002u 0)

.param tmax=20n
.tran 20n 16u 0 {tmax}
.control
run
* current into the held node, averaged over the last 2 us of each state
meas tran forced_a avg i(vbot) from=2u to=4u
meas tran sink_a avg i(vbot) from=6.5u to=8.5u
meas tran source_a avg i(vbot) from=10u to=12u
meas tran leak_a avg i(vbot) from=14u to=16u
let source_ua = (source_a - leak_a) * 1e6
let sink_ua = (leak_a - sink_a) * 1e6
let forced_ua = (forced_a - leak_a) * 1e6
let leakage_na = -leak_a * 1e9
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "forced_ua = $&forced_ua"
echo "leakage_na = $&leakage_na"
.endc
.end
