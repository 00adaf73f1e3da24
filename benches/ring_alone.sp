ring alone, the top band at the top of the tuning window, loaded by its buffer and divider
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/ip/bias.spice
.include $ROOT/ip/ring_vco.spice
.include $ROOT/ip/clock_buffer.spice
.include $ROOT/ip/divider.spice

.param vdd=1.8
.option method=trap klu
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vddring vddring 0 {vdd}

* bias cell, its other outputs into the diodes that take them in the chip
vpd pd_drive 0 0
rpd pd_drive pd 200
xbias vdd 0 pd ibias_cp ibias ibias_amp bias
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band 15, enabled, hold low, vtune at the top of the window through the filter's order of resistance
ven en_drive 0 {vdd}
ren en_drive en 200
vhold hold_drive 0 0
rhold hold_drive hold 200
vband band_drive 0 {vdd}
rband0 band_drive band0 200
rband1 band_drive band1 200
rband2 band_drive band2 200
rband3 band_drive band3 200
vtune vtune_drive 0 {vdd - 0.5}
rtune vtune_drive vtune 6k
vn0 n0 0 0
vn1 n1 0 {vdd}
vn2 n2 0 {vdd}

xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco
xbuffer vdd 0 osc clk_out clock_buffer
xdivider vdd 0 osc n0 n1 n2 fb divider
cspine clk_out 0 200f

.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}

.control
let half = supply/2
tran 5p 25n 0 5p
meas tran tfirst when v(osc)=$&half rise=4
meas tran tlast when v(osc)=$&half rise=10
let f_high_mhz = 6/(tlast - tfirst)/1e6
meas tran iring avg i(vddring) from=tfirst to=tlast
let power_mw = -iring*supply*1e3
print f_high_mhz power_mw
.endc

.end
