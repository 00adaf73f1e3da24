.subckt regulator vdd vss en hold ibias band0 band1 band2 band3 vtune vreg

* enable and bypass
xpen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpbyp1 bypass_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
xpbyp2 bypass_b hold bypass_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
xnbyp1 bypass_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnbyp2 bypass_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpbyp bypass bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnbyp bypass bypass_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* band code
xpband0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnband0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpband1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnband1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpband2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnband2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpband3 band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnband3 band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* local reference
* a cascoded copy of the bias cell's beta multiplier feeds the string and the sink line, because
* ibias itself moves by 12 to 16 %/V of vdd and took vreg with it.
xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA user diode
xrcascode cascode reference vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 30 kohm, cascode line 0.3 V above the reference line
xnreference reference reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of the bias cell's xnref at its density
xpreference reference_p string_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xpstring
xpreference_cas cascode string_mirror reference_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xpstring_cas
xrreference reference_deg string_en vss sky130_fd_pr__res_high_po w=0.69 l=19.8 $ 9.6 kohm, 10 uA a branch at tt, where half of the bias cell's xrdeg gave 12.3 uA

* start-up, a kick on the mirror line until the reference line rises
xpstart start en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, as the bias cell's
xnstart start reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpstart once the reference runs
xnstart_off start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnkick string_mirror start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick
xnreference_off reference en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bias line, filtered, settled while en is low or hold is high
xrnbias reference nbias vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm, as the bare ring's band lines
xnbyp_nbias reference bypass nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass
xpbyp_nbias reference bypass_b nbias vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
xcnbias vss nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=12 ad=17.4 as=20.3 pd=63.48 ps=74.06 $ 10 pF, 27 kHz with xrnbias

* reference string, 10 uA from the local reference
xnstring_cas string_mirror cascode string_n vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode on the local line, not on ibias, which moves with vdd
xnstring string_n reference reference_deg vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four times xnreference, as the bias cell's xndeg
xnstring_en string_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while en is low, wide against xrreference
xpstring_ref string_mirror string_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode, l=1 for output resistance
xpstring string_p string_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:1
xpstring_cas string_top string_mirror string_p vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, l=0.25 keeps its vsg under xpstring's
xpstring_off string_mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while en is low
xrstring0 vss string_0 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit, 3.6 kohm, about 25 mV of vreg a code at tt
xrstring1 string_0 string_1 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring2 string_1 tap0 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring3 tap0 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring4 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring5 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring6 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring7 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring8 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring9 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring10 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring11 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring12 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring13 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring14 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring15 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring16 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring17 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring18 tap15 string_18 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring19 string_18 string_19 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring20 string_19 string_20 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring21 string_20 string_21 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring22 string_21 string_22 vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit
xrstring23 string_22 string_top vss sky130_fd_pr__res_high_po w=0.69 l=7 $ unit

* tap select, a binary tree. The taps sit at 0.07 to 0.75 V, where nmos switches alone conduct.
xnselect0_0_0 tap0 band0_b select0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_0_1 tap1 band0 select0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_1_0 tap2 band0_b select0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_1_1 tap3 band0 select0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_2_0 tap4 band0_b select0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_2_1 tap5 band0 select0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_3_0 tap6 band0_b select0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_3_1 tap7 band0 select0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_4_0 tap8 band0_b select0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_4_1 tap9 band0 select0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_5_0 tap10 band0_b select0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_5_1 tap11 band0 select0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_6_0 tap12 band0_b select0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_6_1 tap13 band0 select0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect0_7_0 tap14 band0_b select0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect0_7_1 tap15 band0 select0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect1_0_0 select0_0 band1_b select1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect1_0_1 select0_1 band1 select1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect1_1_0 select0_2 band1_b select1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect1_1_1 select0_3 band1 select1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect1_2_0 select0_4 band1_b select1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect1_2_1 select0_5 band1 select1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect1_3_0 select0_6 band1_b select1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect1_3_1 select0_7 band1 select1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect2_0_0 select1_0 band2_b select2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect2_0_1 select1_1 band2 select2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect2_1_0 select1_2 band2_b select2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect2_1_1 select1_3 band2 select2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair
xnselect3_0_0 select2_0 band3_b dac vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives only a gate
xnselect3_0_1 select2_1 band3 dac vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its pair

* set line filter, 25 kHz
xrset dac set vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm
xcset0 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold
xcset1 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold
xcset2 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold
xcset3 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold
xcset4 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold
xcset5 set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, mim because the line sits below an nfet's threshold

* follower that charges the set line while hold is high, so that a band step settles in 80 ns.
* It is off in lock. Its offset of about 9 mV leaves through xrset once hold falls.
xpbuf_tail buf_tail string_mirror buf_sw vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58.0 as=58.0 pd=400.58 ps=400.58 $ about 100 uA, only while bypassed
xpbuf_sw buf_sw bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xpbuf_in buf_a dac buf_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input pair, l=0.35 against the offset of unequal drain voltages
xpbuf_fb set set buf_tail vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input pair
xnbuf_diode buf_a buf_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low vdsat, so that the output reaches code 0
xnbuf_out set buf_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror load

* fine part's mid point, the string's top, filtered
xrmiddle string_top middle vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm
xnbyp_middle string_top bypass middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass
xpbyp_middle string_top bypass_b middle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
xcmiddle vss middle vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=31.74 ps=42.32 $ 5 pF

* error amplifier, a common-gate pmos, so vreg is set plus its vsg. That vsg falls with
* temperature and follows the pmos corner as the ring's need does, and the string adds a part
* that rises with temperature.
xpin fold set vreg vreg sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=42.32 ps=52.9 $ wide for gm, l=0.25 for its vsg
xnfold_diode fold fold fold_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ folds the input current to ground, so the gate node may sit above vreg; long for flicker
xrfold_diode fold_s vss vss sky130_fd_pr__res_high_po w=0.69 l=2 $ degeneration, cuts the mirror's noise
xnfold fold_p fold fold_ps vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1
xrfold fold_ps vss vss sky130_fd_pr__res_high_po w=0.69 l=2 $ as xrfold_diode
xpfold_diode fold_p fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode
xpfold gate fold_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 into the gate node
xpdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:64 mirror of the pass device, twice the loop gain of 1:32
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=32 ad=9.28 as=9.86 pd=41.28 ps=43.86 $ 0.2 V of dropout at 0.8 mA, ss, -40 C
xnsink_cas gate cascode sink_c vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, the gate node moves with vdd
xnsink sink_c nbias sink_en vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 30 uA from the local line's density, long for low gm
xnsink_en sink_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while en is low
xpgate_off gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass device off while en is low
xnvreg_off vreg en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vreg to vss while en is low

* fine part
xntune gate vtune fine_a vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so the window's low end still conducts
xnmiddle fine_mirror middle fine_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xntune
xrfine fine_a fine_b vss sky130_fd_pr__res_high_po w=0.69 l=30 $ 15 kohm, sets a near 0.11 at tt
xpfine_diode fine_mirror fine_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror, w=8 leaves xnmiddle its vds at ss and 125 C, where w=2 needed 1.4 V of vsg
xpfine gate fine_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
xntail_a fine_a nbias tail_a vss sky130_fd_pr__nfet_01v8 w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 16 uA from the local line
xntail_a_en tail_a en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while en is low
xntail_b fine_b nbias tail_b vss sky130_fd_pr__nfet_01v8 w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 16 uA
xntail_b_en tail_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while en is low

* output capacitor, 29 pF for the ring's edge currents
xcout0 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout12 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout13 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout14 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
xcout15 vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* wire loads
cw_vreg vreg vss 20f
cw_gate gate vss 10f
cw_set set vss 5f
cw_dac dac vss 5f
cw_string_top string_top vss 5f
.ends regulator
