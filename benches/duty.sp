duty bench, clk_out duty cycle at each output frequency in the band and at the vtune that give it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/ring_vco.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

* the stage current at vdd/2 is the floor's two units and the tuning legs' middle, about 6.5 band
* steps in all, and a volt of vtune is 9 to 13 band steps, from the ring bench at tt, ss and ff.
* The secant's gain is held to 10 steps a volt, which only slows its last runs.
.param settle_time=0 duty_settle_time=0 tune_steps_per_volt=10 floor_band_steps=6.5

xring vdd 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco

* kick, so that every run starts in oscillation
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}

.include duty_body.inc

.end
