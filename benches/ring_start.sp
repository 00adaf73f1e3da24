ring start from power-down through the first count of the band search
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/loop_filter.spice
.include ../ip/ring_vco.spice
.include ../ip/divider.spice
.include ../ip/clock_buffer.spice
.param vdd=1.8
.option method=trap klu

vdd vdd 0 {vdd}

* controller sequence: bias on at 10 ns, vco_en 50 reference cycles later, hold high throughout
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_source pd 200
ven en_source 0 pwl(0 0 1.01u 0 1.0101u {vdd})
ren en_source vco_en 200
vhold hold_source 0 {vdd}
rhold hold_source hold 200
vhold_b hold_b_source 0 0
rhold_b hold_b_source hold_b 200

* band 8 is the search's first trial, N = 14
vband3 band3_source 0 {vdd}
rband3 band3_source band3 200
vband2 band2_source 0 0
rband2 band2_source band2 200
vband1 band1_source 0 0
rband1 band1_source band1 200
vband0 band0_source 0 0
rband0 band0_source band0 200
vn2 n2_source 0 {vdd}
rn2 n2_source n2 200
vn1 n1_source 0 {vdd}
rn1 n1_source n1 200
vn0 n0_source 0 0
rn0 n0_source n0 200

xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias
* the charge pump's input diode
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter vdd 0 hold hold_b vctrl vtune loop_filter
xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc ring_vco
xdivider vdd 0 osc n0 n1 n2 fb divider
xbuffer vdd 0 osc clk_out clock_buffer
cw_osc osc 0 8f
cw_vtune vtune 0 10f
cw_vctrl vctrl 0 10f
cfb fb 0 10f
cspine clk_out 0 200f

* The first count of the search starts after 100 cycles of precharge and 4 of settling, at 3.08 us.
* The second run starts with everything on at its operating point, which is the settled state.
.control
tran 10p 3.22u 0 40p
let half = v(vdd)[0] / 2
meas tran count_first when v(clk_out)=$&half rise=1 td=3.08u
meas tran count_last when v(clk_out)=$&half rise=41 td=3.08u
let f_count_mhz = 40 / (count_last - count_first) / 1e6
let high = 2 * half
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 $&high 1 $&high ]
set count = $&f_count_mhz
tran 10p 220n 0 40p
let half = v(vdd)[0] / 2
meas tran settled_first when v(clk_out)=$&half rise=1 td=40n
meas tran settled_last when v(clk_out)=$&half rise=41 td=40n
let f_settled_mhz = 40 / (settled_last - settled_first) / 1e6
let f_count_mhz = $count
let count_error_pct = 100 * (f_count_mhz / f_settled_mhz - 1)
print f_count_mhz f_settled_mhz count_error_pct
.endc
.end
