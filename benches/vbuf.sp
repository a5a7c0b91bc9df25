VDAC buffer and string: loop gain, droop and set points
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0


.param rbase=10e3
.param code=31

* supplies and bench bias
vdda vdda 0 {vdd}
iref 0 vgn 1u
xref vgn vgn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vref vref_source 0 0.9
rref vref_source vref 1k
vbottom sns_bot 0 0.9

* power-down released
vpd pd_source 0 0
rpd pd_source pd 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source pdb 1k

* code bits
vcode4 code4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 code3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0_source 0 {vdd*(code-2*floor(code/2))}
rcode4 code4_source vcode4 1k
rcode3 code3_source vcode3 1k
rcode2 code2_source vcode2 1k
rcode1 code1_source vcode1 1k
rcode0 code0_source vcode0 1k

* buffer and string
xbuffer vdda 0 vgn pd pdb vref inm sns_top colmox_vdac_buffer
vstring sns_top top 0
xstring vdda 0 top fb pd pdb vcode4 vcode3 vcode2 vcode1 vcode0 colmox_vdac_string

* loop break at the tree output
* Voltage and current injection (Middlebrook) keep the buffer's input load in the loop.
vinject inm fb dc 0 ac 0
iinject 0 inm dc 0 ac 0

* sensor
rsensor sns_top sns_bot {rbase}
csensor sns_top sns_bot 20p

* wire loads
cw_sns_top sns_top 0 12f
cw_fb fb 0 6f
cw_inm inm 0 3f
cw_vref vref 0 6f
cw_vgn vgn 0 8f

.control
* code 31 with 15 uA then 16.7 uA in the sensor
* iq is the VDDA current less the sensor's, so it holds the buffer and the string.
alterparam code=31
reset
dc rsensor 33.3e3 30e3 -3.3e3
let vtop31 = v(sns_top)[0]
let droop_uv = 1e6 * abs(v(sns_top)[1] - v(sns_top)[0])
let isensor = (v(sns_top)[0] - v(sns_bot)[0]) / 33.3e3
let iq_ua = -1e6 * (i(vdda)[0] + isensor)
let istring_ua = 1e6 * i(vstring)[0]
let ibuffer_ua = iq_ua - istring_ua
print vtop31 droop_uv iq_ua istring_ua ibuffer_ua

alterparam code=0
reset
op
let vtop0 = v(sns_top)
print vtop0

* loop gain with the sensor at rbase
* A sweep of all codes put the worst at code 0 (ss_cold) or near code 14 (tt, ff_hot).
set pm_worst = 1000
foreach code_value 0 14 31
  alterparam code = $code_value
  reset
  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 20 100 100meg
  let tv = -v(fb) / v(inm)
  set voltage_plot = $curplot
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 20 100 100meg
  let ti = vinject#branch / (1 - vinject#branch)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  wrdata vbuf_loop_code{$code_value}.data loop_db loop_phase
  meas ac crossover_hz when loop_db=0
  meas ac crossover_deg find loop_phase at=crossover_hz
  let pm_code = 180 + crossover_deg
  echo "pm_code{$code_value}_deg = $&pm_code"
  if pm_code < $pm_worst
    set pm_worst = "$&pm_code"
  end
end
echo "pm_deg = $pm_worst"
.endc

.end
