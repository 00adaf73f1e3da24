clock_buffer at 700 MHz into the 200 fF spine

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/clock_buffer.spice

.param vdd=1.8
.param period=1.4286n
.param edge=80p
.option method=trap

vsup vdd 0 {vdd}
vosc drive 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
rosc drive osc 200

xbuf vdd 0 osc clk_out clock_buffer
cspine clk_out 0 200f

.tran 5p 15n 0 7p

* edges and duty at the eighth cycle
.meas tran t_rise trig v(clk_out) val={0.2*vdd} rise=8 targ v(clk_out) val={0.8*vdd} rise=8
.meas tran t_fall trig v(clk_out) val={0.8*vdd} fall=8 targ v(clk_out) val={0.2*vdd} fall=8
.meas tran t_high trig v(clk_out) val={vdd/2} rise=8 targ v(clk_out) val={vdd/2} fall=8
.meas tran t_cycle trig v(clk_out) val={vdd/2} rise=8 targ v(clk_out) val={vdd/2} rise=9
.meas tran d_rise trig v(osc) val={vdd/2} rise=8 targ v(clk_out) val={vdd/2} rise=8
.meas tran d_fall trig v(osc) val={vdd/2} fall=8 targ v(clk_out) val={vdd/2} fall=8

* supply power over four whole cycles
.meas tran i_avg avg i(vsup) from={0.2n+4*period} to={0.2n+8*period}

* input charge over one rising half cycle
.meas tran q_in integ i(vosc) from={0.2n+7*period} to={0.2n+7.5*period}

.meas tran rise_ps param='t_rise*1e12'
.meas tran fall_ps param='t_fall*1e12'
.meas tran duty_pct param='100*t_high/t_cycle'
.meas tran delay_mismatch_ps param='abs(d_rise-d_fall)*1e12'
.meas tran power_mw param='-i_avg*vdd*1e3'
.meas tran cin_ff param='-q_in/vdd*1e15'

.end
