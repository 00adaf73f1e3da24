ring bench, band plan of ring_vco_regulated loaded by clock_buffer and divider
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/regulator.spice
.include ../ip/ring_regulated.spice
.include ../ip/ring_vco_regulated.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

* every run starts with vreg unloaded, because the kicked ring draws no current at its operating
* point, so each run is read only after the regulator has taken up the ring's current
.param settle_time=15n

xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco_regulated

* kick, so that every run starts in oscillation. Only n1 is held, because with the other stage
* nodes held as well the operating point failed source stepping at ff, -40 C, and nodes held at
* vdd pulled vreg up through the stage pfets' junctions.
.ic v(xring.xring.n1)=0

* osc starts its operating point low. The restorer's operating point leaves sharp in its linear
* region, and with osc free the divider's latches gave Newton no well-conditioned point, so at
* some samples and bands every operating-point method failed and a transient one ran for minutes.
.nodeset v(osc)=0

.include ring_body.inc

* gmin stepping first, because source stepping alone failed at some points of the regulated ring
* from the third run of a deck on, and a transient operating point then ran for minutes. Each
* stepping point may take 200 iterations (itl2), because with the default 50 both steppings
* failed at 12 of 48 band points of a sample at ff and -40 C.
.option gminsteps=1 itl2=200

.end
