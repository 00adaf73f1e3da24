ring drift bench on ring_vco_regulated, a band frozen at one temperature extreme and used at the other
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/regulator.spice
.include ../ip/ring_regulated.spice
.include ../ip/ring_vco_regulated.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

* every run starts with vreg unloaded, because the kicked ring draws no current at its operating
* point, so each run is read only after the regulator has taken up the ring's current
.param settle_time=10n

xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco_regulated

* kick, so that every run starts in oscillation. The high nodes start at vdd/2, below vreg,
* because a node held above vreg forward-biases its stage's pfet junctions and pulls vreg up at
* the operating point.
.ic v(xring.xring.n1)=0 v(xring.xring.n2)={vdd/2} v(xring.xring.n3)=0 v(xring.xring.n4)={vdd/2} v(xring.xring.n5)={vdd/2}

.include ring_drift_body.inc

.end
