* unit legs of one reference cell's current: 2.1 ua at tt in pll_core, 6.6 ua in pll_core_regulated. Every current device is built from 2 um (nmos) or 4 um
* (pmos) fingers, because the kit bins its models on finger width and a wider
* reference finger would skew the mirror ratio by several percent.
.subckt charge_pump_ncell d g c vss
xs s g vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ long for matching
xc d c s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ cascode, short to keep the output node small
.ends charge_pump_ncell

.subckt charge_pump_pcell d g c vdd
xs s g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ same overdrive as the nmos cell
xc d c s vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode, wide for headroom at the top of the window
.ends charge_pump_pcell

.subckt charge_pump_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static control, minimum size
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends charge_pump_inv

* the pmos steering gates fall fast and rise slowly, so both switches conduct
* while they cross and su never floats
.subckt charge_pump_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, slow rise
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong stack, fast fall
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends charge_pump_nand2

* mirror image for the nmos steering gates
.subckt charge_pump_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong stack, fast rise
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slow fall
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends charge_pump_nor2

.subckt charge_pump vdd vss up up_b down down_b ibias icp0 icp1 icp2 icp3 en vctrl reference_fingers=32
* nmos reference, a low-voltage cascode diode for the 17 ua of ibias. A cell is 4 of its fingers, so
* 32 fingers give cells of an eighth for ring_vco's gain of about 10 band steps a volt, and
* pll_core_regulated sets 10 for its ring's lower gain.
xref_s ref_s ibias vss vss sky130_fd_pr__nfet_01v8 w={2*reference_fingers} l=2 nf={reference_fingers} ad={0.58*floor((reference_fingers+1)/2)} as={0.58*(floor(reference_fingers/2)+1)} pd={4.58*floor((reference_fingers+1)/2)} ps={4.58*(floor(reference_fingers/2)+1)}
xref_c ibias vcn ref_s vss sky130_fd_pr__nfet_01v8 w={reference_fingers} l=0.5 nf={reference_fingers/2} ad={0.58*floor((reference_fingers/2+1)/2)} as={0.58*(floor(reference_fingers/4)+1)} pd={4.58*floor((reference_fingers/2+1)/2)} ps={4.58*(floor(reference_fingers/4)+1)} $ a cascode finger for two

* cascode gate lines, from plain mirrors so that they start without vcn
xvcp_n vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ one cell
xvcp_d vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the cell w/l, vcp about 0.65 v
xvcn_p vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the vcp branch
xvcn_d vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eighth of the cell w/l, vcn about 0.83 v

* pmos reference, two cells in each polarity
xpref_n1 gp ibias vcn vss charge_pump_ncell
xpref_n2 gp ibias vcn vss charge_pump_ncell
xpref_p1 gp gp vcp vdd charge_pump_pcell
xpref_p2 gp gp vcp vdd charge_pump_pcell

* leg select on the cascode gates, so the bias lines never move with the code
xicp0 icp0 icp0_b vdd vss charge_pump_inv
xicp1 icp1 icp1_b vdd vss charge_pump_inv
xicp2 icp2 icp2_b vdd vss charge_pump_inv
xicp3 icp3 icp3_b vdd vss charge_pump_inv
xcn0_on cn0 icp0 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pass device
xcn0_off cn0 icp0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1_on cn1 icp1 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1_off cn1 icp1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2_on cn2 icp2 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2_off cn2 icp2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3_on cn3 icp3 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3_off cn3 icp3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp0_on cp0 icp0 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vcp near 0.65 v
xcp0_off cp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1_on cp1 icp1 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1_off cp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2_on cp2 icp2 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2_off cp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3_on cp3 icp3 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3_off cp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* down legs, 1, 2, 4 and 8 cells
xdown0a sd ibias cn0 vss charge_pump_ncell
xdown1a sd ibias cn1 vss charge_pump_ncell
xdown1b sd ibias cn1 vss charge_pump_ncell
xdown2a sd ibias cn2 vss charge_pump_ncell
xdown2b sd ibias cn2 vss charge_pump_ncell
xdown2c sd ibias cn2 vss charge_pump_ncell
xdown2d sd ibias cn2 vss charge_pump_ncell
xdown3a sd ibias cn3 vss charge_pump_ncell
xdown3b sd ibias cn3 vss charge_pump_ncell
xdown3c sd ibias cn3 vss charge_pump_ncell
xdown3d sd ibias cn3 vss charge_pump_ncell
xdown3e sd ibias cn3 vss charge_pump_ncell
xdown3f sd ibias cn3 vss charge_pump_ncell
xdown3g sd ibias cn3 vss charge_pump_ncell
xdown3h sd ibias cn3 vss charge_pump_ncell

* up legs, 1, 2, 4 and 8 cells
xup0a su gp cp0 vdd charge_pump_pcell
xup1a su gp cp1 vdd charge_pump_pcell
xup1b su gp cp1 vdd charge_pump_pcell
xup2a su gp cp2 vdd charge_pump_pcell
xup2b su gp cp2 vdd charge_pump_pcell
xup2c su gp cp2 vdd charge_pump_pcell
xup2d su gp cp2 vdd charge_pump_pcell
xup3a su gp cp3 vdd charge_pump_pcell
xup3b su gp cp3 vdd charge_pump_pcell
xup3c su gp cp3 vdd charge_pump_pcell
xup3d su gp cp3 vdd charge_pump_pcell
xup3e su gp cp3 vdd charge_pump_pcell
xup3f su gp cp3 vdd charge_pump_pcell
xup3g su gp cp3 vdd charge_pump_pcell
xup3h su gp cp3 vdd charge_pump_pcell

* steering drive, with en low turning every steering switch off
xen en en_b vdd vss charge_pump_inv
xup_out up en up_out_g vdd vss charge_pump_nand2
xup_dummy up_b en up_dummy_g vdd vss charge_pump_nand2
xdown_out down_b en_b down_out_g vdd vss charge_pump_nor2
xdown_dummy down en_b down_dummy_g vdd vss charge_pump_nor2

* steering switches, and the park devices that take both currents while en is low
xsw_up_out vctrl up_out_g su vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 30 mv drop at 60 ua
xsw_up_dummy dummy up_dummy_g su vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xsw_up_out
xpark_up dummy en su vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only needs to carry the parked current
xsw_down_out vctrl down_out_g sd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 30 mv drop at 60 ua
xsw_down_dummy dummy down_dummy_g sd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xsw_down_out
xpark_down dummy en_b sd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only needs to carry the parked current

* dummy follower, an nmos and a pmos pair in parallel so that one of them
* conducts anywhere in the window
xfn_in an vctrl fn_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ near weak inversion for a low vgs, small to keep vctrl light
xfn_out dummy dummy fn_tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as xfn_in
xfn_load an an vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low vgs keeps xfn_in saturated up to vdd - 0.4 v
xfn_mirror dummy an vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same as xfn_load
xfn_tail fn_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ two cells
xfp_in ap vctrl fp_tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ covers the bottom of the window
xfp_out dummy dummy fp_tail vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same as xfp_in
xfp_load ap ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xfp_mirror dummy ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xfp_load
xfp_tail fp_tail gp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ two cells

* dummy hold capacitor, absorbs the current of one source during a phase error
xdummy_c1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pf each, halves the charge-sharing gain error
xdummy_c2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wire loads
cw_su su vss 10f
cw_sd sd vss 10f
cw_dummy dummy vss 5f
cw_gp gp vss 10f
cw_ibias ibias vss 10f
cw_vcn vcn vss 5f
cw_vcp vcp vss 5f
cw_vctrl vctrl vss 5f
.ends charge_pump
