ring start from power-down through the first count of the band search
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/loop_filter.spice
.include ../ip/ring_vco.spice
.include ../ip/divider.spice
.include ../ip/clock_buffer.spice
.param vdd=1.8
.option method=trap klu

vdd vdd 0 {vdd}

* controller sequence: bias on at 10 ns, vco_en 50 reference cycles later, hold high throughout
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pd_source pd 200
ven en_source 0 pwl(0 0 1.01u 0 1.0101u {vdd})
ren en_source vco_en 200
vhold hold_source 0 {vdd}
rhold hold_source hold 200
vhold_b hold_b_source 0 0
rhold_b hold_b_source hold_b 200

* band 8 is the search's first trial, N = 14
vband3 band3_source 0 {vdd}
rband3 band3_source band3 200
vband2 band2_source 0 0
rband2 band2_source band2 200
vband1 band1_source 0 0
rband1 band1_source band1 200
vband0 band0_source 0 0
rband0 band0_source band0 200
vn2 n2_source 0 {vdd}
rn2 n2_source n2 200
vn1 n1_source 0 {vdd}
rn1 n1_source n1 200
vn0 n0_source 0 0
rn0 n0_source n0 200

xbias vdd 0 pd ibias_cp ibias_vco ibias_amp bias
* the charge pump's input diode
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter vdd 0 hold hold_b vctrl vtune loop_filter
xring vdd 0 vtune band0 band1 band2 band3 ibias_vco vco_en hold osc ring_vco
xdivider vdd 0 osc n0 n1 n2 fb divider
xbuffer vdd 0 osc clk_out clock_buffer
cw_osc osc 0 8f
cw_vtune vtune 0 10f
cw_vctrl vctrl 0 10f
cfb fb 0 10f
cspine clk_out 0 200f

* Slow states, set by .ic at each run's operating point. ngspice keeps one largest step for a
* whole run, so the stopped ring runs on its own at 1 ns, and the running ring starts with these
* nodes where that run ended. The other two runs hold them at their own dc values from op,
* because an .if block around the .ic lines stops ngspice from reading the kit's parameters.
.param ic_c1_top=0 ic_vctrl=0 ic_vtune=0 ic_pbias=0 ic_pline=0 ic_sense_ref=0 ic_vpb=0 ic_vnb=0
.ic v(xfilter.c1_top)={ic_c1_top} v(vctrl)={ic_vctrl} v(vtune)={ic_vtune}
.ic v(xbias.pbias)={ic_pbias} v(xbias.pline)={ic_pline} v(xbias.sense_ref)={ic_sense_ref}
.ic v(xring.vpb)={ic_vpb} v(xring.vnb)={ic_vnb}
* The ring's nodes at their stopped levels. The stopped runs hold them there anyway, and in the
* settled run they keep its operating point off the ring's metastable point, where with some
* orderings of the extracted netlist it failed to converge at ss.
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)=0

* The running ring's operating point sits at its metastable point, which at ss fails to converge
* with some orderings of the extracted netlist, so the settled run's op pins the ring at its stopped
* levels through these. They are open otherwise. The held nodes come out the same either way (tt).
rpin1 xring.n1 0 1e15
rpin2 xring.n2 vdd 1e15
rpin3 xring.n3 0 1e15
rpin4 xring.n4 vdd 1e15
rpin5 xring.n5 0 1e15

* The first count of the search starts after 100 cycles of precharge and 4 of settling, at 3.08 us.
* The running part starts at 1 us, 10 ns before vco_en rises, so the count starts at 2.08 us in it.
.control
set carried = ( c1_top vctrl vtune pbias pline sense_ref vpb vnb )
set nodes = ( xfilter.c1_top vctrl vtune xbias.pbias xbias.pline xbias.sense_ref xring.vpb xring.vnb )
set phase = 0

* stopped ring from pd falling, settled ring, then the running ring from the stopped run's end
repeat 3
  if $phase lt 2
    if $phase eq 1
      foreach pin rpin1 rpin2 rpin3 rpin4 rpin5
        alter $pin = 1
      end
    end
    op
    foreach pin rpin1 rpin2 rpin3 rpin4 rpin5
      alter $pin = 1e15
    end
    if $phase eq 0
      let supply = v(vdd)
      set high = "$&supply"
    end
    set held = ( )
    foreach node $nodes
      let value = v($node)
      set held = ( $held $&value )
    end
  else
    set held = ( $seams )
  end

  let index = 1
  foreach name $carried
    alterparam ic_$name = $held[$&index]
    let index = index + 1
  end
  reset
  if $phase eq 0
    tran 1n 1u 0 1n
  else
    alter @vpd[pwl] = [ 0 0 1 0 ]
    if $phase eq 1
      alter @ven[pwl] = [ 0 $high 1 $high ]
      tran 10p 220n 0 40p
    else
      alter @ven[pwl] = [ 0 0 10n 0 10.1n $high ]
      tran 10p 2.22u 0 40p
    end
  end

  * held nodes against their values at the run's first point
  let index = 1
  let shift = 0
  foreach node $nodes
    let start = v($node)[0]
    let change = abs(start - $held[$&index])
    if change gt shift
      let shift = change
    end
    let index = index + 1
  end
  echo largest change of a held node at the start of run $phase: $&shift V

  let half = v(vdd)[0] / 2
  if $phase eq 0
    let last = length(time) - 1
    set seams = ( )
    foreach node $nodes
      let value = v($node)[last]
      set seams = ( $seams $&value )
    end
    * sources of the settled run's operating point
    alter @vpd[pwl] = [ 0 0 1 0 ]
    alter @ven[pwl] = [ 0 $high 1 $high ]
  end
  if $phase eq 1
    meas tran settled_first when v(clk_out)=$&half rise=1 td=40n
    meas tran settled_last when v(clk_out)=$&half rise=41 td=40n
    let f_settled_mhz = 40 / (settled_last - settled_first) / 1e6
    set settled = "$&f_settled_mhz"
  end
  if $phase eq 2
    meas tran count_first when v(clk_out)=$&half rise=1 td=2.08u
    meas tran count_last when v(clk_out)=$&half rise=41 td=2.08u
    let f_count_mhz = 40 / (count_last - count_first) / 1e6
  end
  let next = $phase + 1
  set phase = "$&next"
end

let f_settled_mhz = $settled
let count_error_pct = 100 * (f_count_mhz / f_settled_mhz - 1)
print f_count_mhz f_settled_mhz count_error_pct
.endc
.end
