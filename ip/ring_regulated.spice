.subckt ring_regulated vreg vdd vss en osc

* ring on vreg
* l=0.2 is the longest that keeps 700 MHz at ss, -40 C under about 1.33 V. At l=0.3 the ring
* would need more than the regulator's 1.5 V there. Stage pfets carry their own well on vreg.
xp1 n1 n5 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 times xn1, even edges near the pfet threshold
xn1 n1 n5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the current, about 0.31 mA at 700 MHz and tt
xp2 n2 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xp1
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn1
xp3 n3 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xp1
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn1
xp4 n4 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xp1
xn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn1
xp5 n5 n4 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xp1
xn5 n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xn1

* taps, the same on every node
xptap1 tap1 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ a quarter of the stage, drives the restorer's 53 fF
xntap1 tap1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio of the stage
xptap2 tap2 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ as xptap1
xntap2 tap2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xntap1
xptap3 tap3 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ as xptap1
xntap3 tap3 n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xntap1
xptap4 tap4 n4 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ as xptap1
xntap4 tap4 n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xntap1
xptap5 tap5 n5 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=11.58 ps=11.58 $ as xptap1
xntap5 tap5 n5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xntap1

* restorer on vdd
* tap5 is AC-coupled into a nand whose output feeds back to its input through xrfb, so rin
* settles where the nand's output averages its input and the nand's own offset drops out of
* the duty cycle. With en low the nand's output is high, xrfb pulls rin to vdd and no
* branch conducts, whatever vreg does.
xcc tap5 rin sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, about seven times the nand input
xrfb rout rin vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, 6 ns with xcc
xprs rout rin vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ even edges on rout against the series pair
xpren rout en vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as xprs
xnrs rout rin rmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input, xcc stays small
xnren rmid en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xnrs
xpsharp sharp rout vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steepens rout's edges
xnsharp sharp rout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xpsharp
xposc osc sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.98 ps=9.98 $ drives buffer, divider and 8 fF, 2.8 times xnosc for even edges
xnosc osc sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the bare ring's tap

* wire loads
cw_n1 n1 vss 4f
cw_n2 n2 vss 4f
cw_n3 n3 vss 4f
cw_n4 n4 vss 4f
cw_n5 n5 vss 4f
cw_tap5 tap5 vss 2f
cw_rin rin vss 1f
cw_rout rout vss 1f
cw_osc osc vss 3f
.ends ring_regulated
