colmox_ota integrator amplifier, DC gain and loop phase margin
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0


* supplies and controls
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* bias reference
iref 0 vgn 1u
xref vgn vgn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference through its source resistance
vref vref 0 0.9 ac 1
rref vref inp 1k

* amplifier and integrating capacitor
xota vdda 0 vgn pd pdb inp sns_bot int colmox_ota
xcap vdda 0 sns_bot int_load rst rstb colmox_intcap

* loop break at the output, 0 V at DC
vbreak int_load int dc 0 ac 0
ibreak 0 int_load dc 0 ac 0

* The inductor closes the DC loop around C_int and is open above a few mHz.
lbias int_load sns_bot 1e12

* sensor at 10 kOhm with SNS_TOP held by its buffer
vtop sns_top 0 1.0
rsensor sns_top sns_bot 10k
csensor sns_top sns_bot 20p

* The baseline sink stands in for the IDAC at code 100, so the OTA carries no DC current.
xidac sns_bot vgn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* comparator in its precharge phase, and wire loads
vphi1 phi1 0 0
xcmp vdda 0 phi1 inp int_load q qb colmox_comparator
cw_sns_bot sns_bot 0 32f
cw_int int 0 17f

.control
* amplifier gain with the loop closed only through lbias
ac dec 10 0.01 1
let gain = db(v(int) / (v(inp) - v(sns_bot)))
let gain_db = gain[0]
echo "gain_db = $&gain_db"

* loop gain by voltage and then current injection at the break
* The two runs combine as in Middlebrook's general method, so the break needs no copy of the loads.
alter @vref[acmag] = 0
alter @vbreak[acmag] = 1
ac dec 40 1 1g
let vreturn = v(int)
let vforward = v(int_load)
set voltage_plot = $curplot

alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 1 1g
let idriver = i(vbreak)
let tv = -{$voltage_plot}.vreturn / {$voltage_plot}.vforward
let ti = idriver / (1 - idriver)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
wrdata ota_loop.data loop_db loop_phase

meas ac loop_peak max loop_db
meas ac upper_crossing when loop_db = 0 fall = last
meas ac crossing_phase find loop_phase at = upper_crossing
let pm_deg = 180 + crossing_phase
echo "plateau_db = $&loop_peak"
echo "ugf_hz = $&upper_crossing"
echo "pm_deg = $&pm_deg"
.endc
.end
