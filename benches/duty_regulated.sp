duty bench on ring_vco_regulated, clk_out duty cycle at each output frequency in the band and at the vtune that give it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/regulator.spice
.include ../ip/ring_regulated.spice
.include ../ip/ring_vco_regulated.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

* every run starts with vreg unloaded, because the kicked ring draws no current at its operating
* point, so its frequency is read after 15 ns. The restorer's coupling capacitor starts away from
* its running level as well. At tt clk_out's duty cycle came within 0.05 points of its final value
* 27 ns after the start, so each duty run waits 25 ns before its own 3 cycles of settling.
.param settle_time=15n duty_settle_time=25n

* vtune in band steps a volt, first guess of the secant steps, from the ring bench at tt, and the
* floor of the band formula in band steps
.param tune_steps_per_volt=2.5 floor_band_steps=4.2

xring vdd 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco_regulated

* kick, so that every run starts in oscillation. Only n1 is held, because with the other stage
* nodes held as well the operating point failed source stepping at ff, -40 C, and nodes held at
* vdd pulled vreg up through the stage pfets' junctions.
.ic v(xring.xring.n1)=0

* osc starts its operating point low. The restorer's operating point leaves sharp in its linear
* region, and with osc free the divider's latches gave Newton no well-conditioned point, so at
* some samples and bands every operating-point method failed and a transient one ran for minutes.
.nodeset v(osc)=0

.include duty_body.inc

* gmin stepping first, because source stepping alone failed at some points of the regulated ring
* from the third run of a deck on, and a transient operating point then ran for minutes. Each
* stepping point may take 200 iterations (itl2), because with the default 50 both steppings
* failed at 12 of 48 band points of a sample at ff and -40 C.
.option gminsteps=1 itl2=200

.end
