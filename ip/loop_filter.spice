.subckt loop_filter_r1 r0 r1 b
xr r0 r1 b sky130_fd_pr__res_high_po w=0.69 l=42.6 $ 21 kohm at tt, 1.3 times the first plan for the gain lost on the drawn ring, narrow to keep its substrate load near 4 fF
.ends loop_filter_r1

.subckt loop_filter_r3 r0 r1 b
xr r0 r1 b sky130_fd_pr__res_high_po w=0.69 l=11.6 $ 6 kohm at tt
.ends loop_filter_r3

* 16 units of 1.76 pF, since the kit draws mim plates up to 30 um
.subckt loop_filter_c1 c0 c1
xu1 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu2 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu3 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu4 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu5 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu6 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu7 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu8 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu9 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu10 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu11 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu12 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu13 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu14 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu15 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xu16 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
.ends loop_filter_c1

.subckt loop_filter_c2 c0 c1
xc c0 c1 sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3 $ 0.31 pF, keeps r1 c2 and the pole where they were
.ends loop_filter_c2

.subckt loop_filter_c3 c0 c1
xc c0 c1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33 $ 0.06 pF
.ends loop_filter_c3

.subckt loop_filter vdd vss hold hold_b vctrl vtune
* filter, mim bottom plates on vss
xr1 vctrl c1_top vss loop_filter_r1
xc1 c1_top vss loop_filter_c1
xc2 vctrl vss loop_filter_c2
xr3 vctrl vtune vss loop_filter_r3
xc3 vtune vss loop_filter_c3

* precharge divider, tapped on the c1 top plate
* the switches sit at the rails because a transmission gate at vdd/2 barely
* conducts at ss and -40 c. c1 is tied directly because charging it through r1
* alone takes 4.6 r1 c1 (2.1 us) to reach 10 mV.
xpdiv top hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5x n width, keeps the tap within 10 mV of vdd/2
xrtop top c1_top vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ 10 kohm, 5 kohm source for 28 pF
xrbot c1_top bottom vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ 10 kohm
xndiv bottom hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near 500 ohm, long for leakage

* wire loads
cw_vctrl vctrl vss 10f
cw_c1_top c1_top vss 10f
cw_vtune vtune vss 2f
.ends loop_filter
