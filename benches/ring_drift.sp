ring drift bench, a band frozen at one temperature extreme and used at the other
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/ring_vco.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

.param settle_time=0

xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco

* kick, so that every run starts in oscillation
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}

.include ring_drift_body.inc

.end
