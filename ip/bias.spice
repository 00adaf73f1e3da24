* one unit of the loop filter's R1 geometry
.subckt bias_rref r0 r1 b
xr r0 r1 b sky130_fd_pr__res_high_po w=0.69 l=32.8 $ as loop_filter_r1, 16 kohm at tt
.ends bias_rref

.subckt bias vdd vss pd ibias_cp ibias_vco ibias_amp
* beta multiplier, 5 uA a branch
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching and output resistance
xndeg1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit with xrdeg
xndeg2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit with xrdeg
xndeg3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit with xrdeg
xndeg4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit with xrdeg
xrdeg degen vss vss sky130_fd_pr__res_high_po w=0.69 l=36.3 $ 17.6 kohm, sets 5 uA at tt
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, l=2 holds the outputs within 2% from 0.3 to 1.3 V
xpcore nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* outputs, two units each
xpvco1 ibias_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpvco2 ibias_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpamp1 ibias_amp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpamp2 ibias_amp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* pump reference, the vgs of xnsense across a resistor of the loop filter's R1, so that the
* pump current times R1 holds over process and temperature where the beta multiplier's current
* times R1 spreads by 1.8
xpsense1 sense_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 5 uA
xpsense2 sense_ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 5 uA
xnsense_ref sense_ref ref_top vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 24 uA a square, the ring reference's density
xnctl pline sense_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loop gain
xpline1 pline pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpline2 pline pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpref_r1 ref_top pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpref_r2 ref_top pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xrref1 ref_top rref_1 vss bias_rref
xrref2 rref_1 rref_2 vss bias_rref
xrref3 rref_2 rref_3 vss bias_rref
xrref4 rref_3 rref_4 vss bias_rref
xrref5 rref_4 rref_5 vss bias_rref
xrref6 rref_5 vss vss bias_rref
xcomp sense_ref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, dominant pole
* 3.2 units, about 17 uA. At ss and 125 C the pump code is at its top of 15, and 3 units left the
* transistor loop's bandwidth there 0.6% under its floor.
xpcp1 ibias_cp pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpcp2 ibias_cp pline vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xpcp3 ibias_cp pline vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 1.2 units, loop gain +6.7%

* start-up
* sense stays high while nbias is low, and the kick device then pulls pbias down.
* l=15 keeps the pull-up near 0.7 uA, because l=20 has no valid ss model bin.
xpstart sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, the only static start-up current
xnsense sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpstart once nbias is up
xnkick pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=8 keeps the start-up overshoot under 2x

* power-down
xpinv pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xninv pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpoff pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pbias to vdd
xnoff nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, nbias to vss
xnref_off sense_ref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stops the reference loop
xpline_off pline pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, pline to vdd
xnsense_off sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the kick off
xncp_off ibias_cp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its leakage stays under 0.1% of the output
xnvco_off ibias_vco pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its leakage stays under 0.1% of the output
xnamp_off ibias_amp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, its leakage stays under 0.1% of the output

* wire loads
cw_pbias pbias vss 10f
cw_nbias nbias vss 2f
cw_pline pline vss 5f
cw_ref_top ref_top vss 5f
.ends bias
