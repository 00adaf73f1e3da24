.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, loads the inputs lightly
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two, as strong as the pull-up
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ stack of three, widened for a fast falling output
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends pfd_nand3

.subckt pfd_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ only the release edge uses the pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stack of four, widened so the reset starts early
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends pfd_nand4

* the wide nmos trips near 0.4 vdd, low on the rc ramp where its slope is steep
.subckt pfd_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak series pull-up, only releases the reset
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gate inputs of the reset line
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_nor2

* edge-set latch of one input, cleared by clear_b
.subckt pfd_side in_b clear_b a b q_b vdd vss
x1 in_b q_b a vdd vss pfd_nand2
x2 a c b vdd vss pfd_nand2
x3 b clear_b c vdd vss pfd_nand2
x4 a b clear_b q_b vdd vss pfd_nand3
.ends pfd_side

* the transmission gate stands in for an inverter delay, so both outputs switch
* after two stages and cross near the middle of the swing
.subckt pfd_out q_b p p_b vdd vss
x1 q_b n vdd vss pfd_inv wn=0.65 wp=1.3 $ unit inverter
x2 n m vdd vss pfd_inv wn=0.65 wp=1.8 $ pull-up widened to match the pass gate's fall
xtn n vdd m_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sized with x2 so that p and p_b cross within 10 ps at every corner
xtp n vss m_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 m p vdd vss pfd_inv wn=1 wp=2 $ drives the pump's steering gate and wire
x4 m_b p_b vdd vss pfd_inv wn=1 wp=2 $ same as x3
.ends pfd_out

.subckt pfd vdd vss ref fb hold up up_b down down_b
* matched input buffers, each loaded by one latch gate
xbuf_ref ref ref_b vdd vss pfd_inv wn=0.65 wp=1.3 $ unit inverter, same on both inputs
xbuf_fb fb fb_b vdd vss pfd_inv wn=0.65 wp=1.3 $ same as xbuf_ref

* latches
xref ref_b clear_b ref_a ref_c up_q_b vdd vss pfd_side
xfb fb_b clear_b fb_a fb_c down_q_b vdd vss pfd_side

* reset, delayed by a poly rc so that the delay follows resistance more than
* device speed. The discharge is fast, so only the rising ramp sets the pulse.
xboth ref_a ref_c fb_a fb_c both_b vdd vss pfd_nand4
xcharge ramp_top both_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on-resistance well under the poly resistor
xres ramp_top ramp vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ about 8.2 kohm, centres the reset between 200 and 350 ps with xcap
xcap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor in inversion, follows oxide rather than mim corners
xdischarge ramp both_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the ramp within 100 ps
xclear ramp hold clear_b vdd vss pfd_nor2

* complementary outputs
xout_up up_q_b up up_b vdd vss pfd_out
xout_down down_q_b down down_b vdd vss pfd_out

* wire loads
cw_clear_b clear_b vss 3f
cw_ramp ramp vss 1f
cw_ref_b ref_b vss 1f
cw_fb_b fb_b vss 1f
.ends pfd
