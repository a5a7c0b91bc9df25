* Channel harness: supplies, reference, bias current, clock, sequencer and core
.param vbench=1.8 tclk=1u

* transient's largest step: 200 ns held every figure at tt but voided the wake bench at ss_cold
* (note "Whole-channel transient cost")
.param tmax=50n

* supplies through their bond-wire resistance
vdda vdda_pad 0 {vdd}
rdda vdda_pad vdda 0.5
vddd vddd 0 {vddd}

* off-macro reference with its resistance and decoupling
vref vref_src 0 0.9
rref vref_src vref 1k
cref vref 0 10p

* IBIAS from the bench's own supply
vbench vbench 0 {vbench}
ibias vbench ibias 1u
ribias vbench ibias 10g

* 1 MHz clock, rising at whole microseconds, written by benches/clock.py (make builds it) with
* every edge listed: ngspice 45's PULSE source misses the breakpoints of some edges, and the
* solver's first step there was long enough to flip the comparator's latch and the retiming flop.
* tclk above is its period.
.include ../build/bench/clock.spice
rclk clk_src clk 100

* sequencer (RTL through d_cosim), pins bridged at the VDDD levels
.model seq_logic d_cosim simulation="$ROOT/build/cosim/colmox_seq.so"
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model to_pin dac_bridge out_low=0 out_high={vddd} t_rise=500p t_fall=500p
aseq_in [clk rst_n pd start mode1 mode0 len bit]
+ [d_clk d_rst_n d_pd d_start d_mode1 d_mode0 d_len d_bit] to_logic
aseq [d_clk d_rst_n d_pd d_start d_mode1 d_mode0 d_len
+ d_icode7 d_icode6 d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0 d_bit]
+ [d_boost d_fb_src d_fb_en d_rst_int d_idac7 d_idac6 d_idac5 d_idac4 d_idac3 d_idac2 d_idac1 d_idac0
+ d_done d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0] seq_logic
aseq_out [d_boost d_fb_src d_fb_en d_rst_int d_idac7 d_idac6 d_idac5 d_idac4 d_idac3 d_idac2 d_idac1 d_idac0
+ d_done d_count12 d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0]
+ [boost fb_src fb_en rst_int idac7 idac6 idac5 idac4 idac3 idac2 idac1 idac0
+ done count12 count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0] to_pin

* the macro
xcore vdda 0 vref ibias clk pd vcode4 vcode3 vcode2 vcode1 vcode0
+ idac7 idac6 idac5 idac4 idac3 idac2 idac1 idac0 rst_int fb_en fb_src boost bit sns_top sns_bot colmox_core
