* pll_core with the regulated ring in place of ring_vco. The blocks are loaded by the deck that uses
* it, so that a netlist given to it (schematic or extracted) is the one simulated.

.subckt pll_core_regulated vdd vss pd ref_clk hold hold_b vco_en band0 band1 band2 band3 icp0 icp1 icp2 icp3 n0 n1 n2 clk_out fb_clk ibias_amp
xbias vdd vss pd ibias_cp ibias_vco ibias_amp bias
xpfd vdd vss ref_clk fb_clk hold up up_b down down_b pfd
* cells of 6.6 ua, for the regulated ring's gain of about a third of ring_vco's
xpump vdd vss up up_b down down_b ibias_cp icp0 icp1 icp2 icp3 hold_b vctrl charge_pump reference_fingers=10
xfilter vdd vss hold hold_b vctrl vtune loop_filter
xring vdd vss vtune band0 band1 band2 band3 ibias_vco vco_en hold osc ring_vco_regulated
xdivider vdd vss osc n0 n1 n2 fb_clk divider
xbuffer vdd vss osc clk_out clock_buffer

* wires between blocks
cw_ibias_cp ibias_cp vss 10f
cw_ibias_vco ibias_vco vss 10f
cw_up up vss 3f
cw_up_b up_b vss 3f
cw_down down vss 3f
cw_down_b down_b vss 3f
cw_vctrl vctrl vss 10f
cw_vtune vtune vss 10f
cw_osc osc vss 8f
cw_fb_clk fb_clk vss 10f
.ends pll_core_regulated
