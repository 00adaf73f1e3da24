.subckt ring_vco_stage in out tap vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b on on_b reset_n reset_p vdd vss
* inverter
xpsw out in sp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xnsw, evens rise and fall
xnsw out in sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ node load with the drawn wiring, 700 MHz at about 0.6 mA of starving

* nmos legs, switched on the drain side
* units and switches are kept short, because their channel and junction charge on sn and sp
* is shared with the node at every edge and, when large, puts the ring into a fast state that
* the starving current no longer sets
* every unit carries the reference current, about 42 uA at tt
xnband0_sw sn sel0 dn_band0 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1x switch unit
xnband0_0 dn_band0 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband1_sw sn sel1 dn_band1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2x switch unit
xnband1_0 dn_band1 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband1_1 dn_band1 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband2_sw sn sel2 dn_band2 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x switch unit
xnband2_0 dn_band2 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband2_1 dn_band2 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband2_2 dn_band2 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband2_3 dn_band2 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_sw sn sel3 dn_band3 vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 8x switch unit
xnband3_0 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_1 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_2 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_3 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_4 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_5 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_6 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnband3_7 dn_band3 vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnfloor_sw sn on dn_floor vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 2x switch unit
xnfloor_0 dn_floor vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnfloor_1 dn_floor vnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_sw0 sn on dn_tune vss sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 $ 3.5x switch unit
xntune_sw1 sn on dn_tune vss sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 $ 3.5x switch unit
xntune_0 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, seven a leg so that a band tunes over about six band steps
xntune_1 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_2 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_3 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_4 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_5 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xntune_6 dn_tune vnt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* pmos legs, switched on the drain side
xpband0_sw sp sel0_b dp_band0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1x switch unit
xpband0_0 dp_band0 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband1_sw sp sel1_b dp_band1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x switch unit
xpband1_0 dp_band1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband1_1 dp_band1 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband2_sw sp sel2_b dp_band2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4x switch unit
xpband2_0 dp_band2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband2_1 dp_band2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband2_2 dp_band2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband2_3 dp_band2 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_sw sp sel3_b dp_band3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 8x switch unit
xpband3_0 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_1 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_2 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_3 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_4 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_5 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_6 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpband3_7 dp_band3 vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpfloor_sw sp on_b dp_floor vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x switch unit
xpfloor_0 dp_floor vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xpfloor_1 dp_floor vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_sw0 sp on_b dp_tune vdd sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.76125 as=0.76125 pd=5.83 ps=5.83 $ 1.75x switch unit
xptune_sw1 sp on_b dp_tune vdd sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.76125 as=0.76125 pd=5.83 ps=5.83 $ 1.75x switch unit
xptune_sw2 sp on_b dp_tune vdd sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.76125 as=0.76125 pd=5.83 ps=5.83 $ 1.75x switch unit
xptune_sw3 sp on_b dp_tune vdd sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.76125 as=0.76125 pd=5.83 ps=5.83 $ 1.75x switch unit
xptune_0 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_1 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_2 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_3 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_4 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_5 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xptune_6 dp_tune vpt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit

* tap, the same on every node
xptap tap out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives divider, buffer and 8 fF
xntap tap out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xptap

* reset while disabled, one of the pair is always off
xnreset out reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the legs are off
xpreset out reset_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the legs are off
.ends ring_vco_stage

.subckt ring_vco vdd vss vtune band0 band1 band2 band3 ibias en hold osc

* enable and bypass
xpen en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnen en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpbyp1 byp_mid en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
xpbyp2 bypass_b hold byp_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair of the nor
xnbyp1 bypass_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnbyp2 bypass_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpbyp bypass bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnbyp bypass bypass_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* band select, held off while en is low
xpsela0 sel0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpselb0 sel0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnsela0 sel0_b band0 sel0_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnselb0 sel0_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpsel0 sel0 sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnsel0 sel0 sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpsela1 sel1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpselb1 sel1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnsela1 sel1_b band1 sel1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnselb1 sel1_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpsel1 sel1 sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnsel1 sel1 sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpsela2 sel2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpselb2 sel2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnsela2 sel2_b band2 sel2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnselb2 sel2_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpsel2 sel2 sel2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnsel2 sel2 sel2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xpsela3 sel3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpselb3 sel3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnsela3 sel3_b band3 sel3_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnselb3 sel3_m en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpsel3 sel3 sel3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xnsel3 sel3 sel3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* band reference, the vgs of xnm1 across xrref
* xnm1 runs at about 11 uA/um, where its vgs falls with temperature, so the unit current falls
* by about 7% from -40 to 125 C and offsets most of the ring's own speed-up.
* its current comes from ibias, because fed from vpr it let the loop latch with vpr near ground.
xnib ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA user diode
xpref vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit, diode of the pmos line
xnctl vpr ref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop gain
xpra ref_a vpr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit, feeds xrref
xrref0 ref_a rref_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ 16 units in series, matched to xrdeg
xrref1 rref_1 rref_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref2 rref_2 rref_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref3 rref_3 rref_4 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref4 rref_4 rref_5 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref5 rref_5 rref_6 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref6 rref_6 rref_7 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref7 rref_7 rref_8 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref8 rref_8 rref_9 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref9 rref_9 rref_10 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref10 rref_10 rref_11 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref11 rref_11 rref_12 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref12 rref_12 rref_13 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref13 rref_13 rref_14 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref14 rref_14 rref_15 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrref15 rref_15 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xnbm bias_d ibias bias_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xnib, 20 uA
xnbmen bias_s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while en is low
xpbd bias_d bias_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
xpbm ref_b bias_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, feeds xnm1
xnm1 ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 11 uA/um, sets the temperature slope
* xccomp keeps the loop stable once the filter capacitors leave vpr when hold falls.
xccomp ref_b vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50 $ 4 pF, dominant pole
xpnr vnr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit
xnnr vnr vnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xnrefoff ref_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, stops the loop

* band line filters, 27 kHz, settled while en is low or hold is high
xrfp vpr vpb vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm
xnbyp_p vpr bypass vpb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass
xpbyp_p vpr bypass_b vpb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass
xpcap0 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap1 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap2 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap3 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap4 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap5 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap6 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap7 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap8 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap9 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap10 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xpcap11 vdd vpb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xrfn vnr vnb vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm
* vnb sits near 1 V, where both pass devices are near threshold at ss and -40 C, so they are
* made wide, and their channels carry no current to leak once the line has settled.
xnbyp_n vnr bypass vnb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ settles vnb within 1 us at ss, -40 C
xpbyp_n vnr bypass_b vnb vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ settles vnb within 1 us at ss, -40 C
xncap0 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap1 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap2 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap3 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap4 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap5 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap6 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap7 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap8 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap9 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap10 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xncap11 vss vnb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF

* V-to-I, referred to vdd/2 by a replica
* The replica takes the V-to-I's current at vtune = vdd/2 out of vt_d again, so the tuning current
* at the middle of the window is the bleed's, from the band line, and xnvt's vgs, which falls by
* about 0.2 V from -40 to 125 C, moves only the bottom of the window. The divider puts the middle
* of the window at vdd/2 as the supply moves.
xnvt vt_d vtune vt_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the resistors set the gain
xrdeg0 vt_s rdeg_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ 4 units in series
xrdeg1 rdeg_1 rdeg_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrdeg2 rdeg_2 rdeg_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrdeg3 rdeg_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xnbleed0 vt_d vnb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 19 uA at tt, long for flicker
xnbleed1 vt_d vnb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xnbleed0, the two set the middle of the window
xnvten vt_top en vt_d vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 20 mV drop
xnvr vr_e vcm vr_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xnvt
xrrep0 vr_s rrep_1 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ as xrdeg
xrrep1 rrep_1 rrep_2 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrrep2 rrep_2 rrep_3 vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xrrep3 rrep_3 vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit
xnvren vr_d en vr_e vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnvten, off while en is low
xpvr0 vr_d vr_d vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0
xpvr1 vr_d vr_d vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0
xpvrm0 vt_d vr_d vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1:1 into vt_d
xpvrm1 vt_d vr_d vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvrm0
* vcm is filtered near 80 kHz, because its resistors' noise reaches the ring as vtune's would,
* and split between the rails so that it follows vdd/2 above the pole as well.
xrcm_top vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm, 1.5 uA, never switched off
xrcm_bottom vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600 kohm
xccm_n0 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_n1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_n2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_n3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_p0 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_p1 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_p2 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
xccm_p3 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.84 pF
* the shared tuning path is three times a unit's length, because its flicker is common to all
* five stages. The stage legs stay short, so xnvtd is narrowed from 3 to 2.2 um to keep the
* mirror's gain where the lengths no longer match.
* xnshift lifts vt_top a vgs above vpt, because a pmos diode would leave xnvt no headroom.
xpvt0 vt_top vpt vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times a unit's length, for flicker
xpvt1 vt_top vpt vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0
xnshift vdd vt_top vpt vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift
xnshift_bias vpt vnb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about 15 uA
xcvt vt_top vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, dominant pole of the shift loop
xpvtm0 vnt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0
xpvtm1 vnt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0
xpvtm2 vnt vpt vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1.05 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as xpvt0, 3:2 so the tuning current is 1.5 times the V-to-I's
xnvtd0 vnt vnt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1.05 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ long for flicker, 2.2 um wide to keep the gain
xnvtd1 vnt vnt vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1.05 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ as xnvtd0

* ring, reset to n1 low, n2 high, n3 low, n4 high, n5 low
xstage1 n5 n1 tap1 vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b en en_b en_b vdd vdd vss ring_vco_stage
xstage2 n1 n2 tap2 vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b en en_b vss en vdd vss ring_vco_stage
xstage3 n2 n3 tap3 vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b en en_b en_b vdd vdd vss ring_vco_stage
xstage4 n3 n4 tap4 vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b en en_b vss en vdd vss ring_vco_stage
xstage5 n4 n5 osc vnb vpb vnt vpt sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b en en_b en_b vdd vdd vss ring_vco_stage

.ends ring_vco
