* the regulated ring as a drop-in for ring_vco, with its ports. The deck that uses it loads the
* regulator and ring_regulated, so that a netlist given to either is the one simulated.

.subckt ring_vco_regulated vdd vss vtune band0 band1 band2 band3 ibias en hold osc
xregulator vdd vss en hold ibias band0 band1 band2 band3 vtune vreg regulator
xring vreg vdd vss en osc ring_regulated

* wire between the two blocks, the regulator's output capacitor placed beside the ring
cw_vreg vreg vss 20f
.ends ring_vco_regulated
