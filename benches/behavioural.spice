* behavioural stand-ins of the analog blocks, for closing the loop before a block is on transistors
* and for the settling run of the two-run loop; they never stand in the IP

.subckt bias_behavioural vdd vss pd ibias_cp ibias_vco ibias_amp
* each output falls off within 0.1 V of vdd, as a mirror output does, so an open output is allowed
bcp vdd ibias_cp i=10u*(1-exp((v(ibias_cp)-v(vdd))/0.025))
bvco vdd ibias_vco i=10u*(1-exp((v(ibias_vco)-v(vdd))/0.025))
bamp vdd ibias_amp i=10u*(1-exp((v(ibias_amp)-v(vdd))/0.025))
.ends bias_behavioural

* pfd with its reset delay as the flip-flops' reset delay
.subckt pfd_behavioural vdd vss ref fb hold up up_b down down_b reset_ps=250
aref [ref fb hold] [ref_d fb_d hold_d] pfd_behavioural_adc
aup one ref_d nothing reset_any up_d up_bd pfd_behavioural_flop
adown one fb_d nothing reset_any down_d down_bd pfd_behavioural_flop
aboth [up_d down_d] both pfd_behavioural_and
aany [both hold_d] reset_any pfd_behavioural_or
aone one pfd_behavioural_one
aout [up_d up_bd down_d down_bd] [up up_b down down_b] pfd_behavioural_dac
.model pfd_behavioural_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_behavioural_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay={reset_ps*1e-12} ic=0)
.model pfd_behavioural_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_behavioural_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_behavioural_one d_pullup
.model pfd_behavioural_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends pfd_behavioural

* pump current follows the code on icp0..icp3 and stops while en is low
.subckt charge_pump_behavioural vdd vss up up_b down down_b ibias icp0 icp1 icp2 icp3 en vctrl unit=4u
rbias ibias vss 50k
* the pump's output resistance, which gives vctrl a path at dc
routput vctrl vss 10g
bpump vss vctrl i={unit}*(8*(v(icp3)>{vdd/2})+4*(v(icp2)>{vdd/2})+2*(v(icp1)>{vdd/2})+(v(icp0)>{vdd/2}))*(v(up)-v(down))/{vdd}*(v(en)>{vdd/2})
.ends charge_pump_behavioural

.subckt loop_filter_behavioural vdd vss hold hold_b vctrl vtune r1=21k c1=28p c2=0.31p r3=6k c3=0.06p
r1 vctrl zero {r1}
c1 zero vss {c1}
c2 vctrl vss {c2}
r3 vctrl vtune {r3}
c3 vtune vss {c3}
* precharge of c1 to vdd/2 through 5 kohm while hold is high
bhold zero vss i=(v(zero)-{vdd/2})/5k*(v(hold)>{vdd/2})
.ends loop_filter_behavioural

* frequency is f_zero + f_step * band + kvco * (vtune - vdd/2)
.subckt ring_vco_behavioural vdd vss vtune band0 band1 band2 band3 ibias en hold osc f_zero=300meg f_step=75meg kvco=190meg
rbias ibias vss 50k
* control is the frequency in GHz
bcontrol control vss v=max(0.02, {f_zero*1e-9}+{f_step*1e-9}*(8*(v(band3)>{vdd/2})+4*(v(band2)>{vdd/2})+2*(v(band1)>{vdd/2})+(v(band0)>{vdd/2}))+{kvco*1e-9}*(v(vtune)-{vdd/2}))
aosc control osc_d ring_vco_behavioural_osc
aout [osc_d] [osc] ring_vco_behavioural_dac
.model ring_vco_behavioural_osc d_osc(cntl_array=[0.001 10] freq_array=[1e6 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model ring_vco_behavioural_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends ring_vco_behavioural

* divides by the ratio given as a parameter, not by the n pins
.subckt divider_behavioural vdd vss clk n0 n1 n2 fb ratio=14
aclk [clk] [clk_d] divider_behavioural_adc
adivide clk_d fb_d divider_behavioural_count
aout [fb_d] [fb] divider_behavioural_dac
.model divider_behavioural_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model divider_behavioural_count d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count={floor(ratio/2)} rise_delay=1e-12 fall_delay=1e-12)
.model divider_behavioural_dac dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.ends divider_behavioural

.subckt clock_buffer_behavioural vdd vss osc clk_out
bdrive drive vss v={vdd}*(0.5+0.5*tanh(10*(v(osc)-{vdd/2})))
rdrive drive clk_out 100
.ends clock_buffer_behavioural
