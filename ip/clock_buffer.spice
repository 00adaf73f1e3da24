.subckt clock_buffer vdd vss osc clk_out

* first stage kept small, it loads the ring tap
xp1 stage1 osc vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn1 stage1 osc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
cw_stage1 stage1 vss 1f

* taper of about 3
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
cw_stage2 stage2 vss 1f

* p to n of 2.8 here evens the rise and fall delays of the chain
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36
cw_stage3 stage3 vss 2f

* spine driver, 20 to 80% edges near 70 ps worst case into 200 fF
xp4 clk_out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xn4 clk_out stage3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

.ends
