pfd and charge pump, static phase error across the tuning window

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/pfd.spice
.include ../ip/charge_pump.spice
.include ../ip/loop_filter.spice
.param vdd=1.8
.param frac=0.5 fb_delay=65p
* trtol=1 sets the step at the edges, where a 25 ps step settled the charge integral within
* 0.2 ps of a 10 ps step. Between edges the step may grow to 100 ps, which moved no phase error
* by more than 0.3 ps against a 25 ps limit.
.option method=trap trtol=1 reltol=1e-4 noinit klu
.csparam supply = {vdd}

* supplies, split so that pfd and pump power can be read apart
vdd_pfd vdd_pfd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* 50 MHz reference through 200 ohm, first rising edge at 5 ns
vref ref_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_drive ref 200

* fb from a cmos gate standing for the divider output, its source advanced by
* the gate delay. The first cycle warms up near zero offset, then fb leads by
* about 80 and 30 ps and lags by 30 and 80 ps. The offsets are read at the pins.
vfb fb_drive 0 pwl(0 {vdd}
+ {5n-fb_delay} {vdd} {5.1n-fb_delay} 0 {15n-fb_delay} 0 {15.1n-fb_delay} {vdd}
+ {25n-fb_delay-80p} {vdd} {25.1n-fb_delay-80p} 0 {35n-fb_delay-80p} 0 {35.1n-fb_delay-80p} {vdd}
+ {45n-fb_delay-30p} {vdd} {45.1n-fb_delay-30p} 0 {55n-fb_delay-30p} 0 {55.1n-fb_delay-30p} {vdd}
+ {65n-fb_delay+30p} {vdd} {65.1n-fb_delay+30p} 0 {75n-fb_delay+30p} 0 {75.1n-fb_delay+30p} {vdd}
+ {85n-fb_delay+80p} {vdd} {85.1n-fb_delay+80p} 0 {95n-fb_delay+80p} 0 {95.1n-fb_delay+80p} {vdd})
xfb_p fb fb_drive vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n fb fb_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold clears the pfd for the first 2 ns, and the filter stays released
vhold hold_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rhold hold_drive hold 200
ven en_drive 0 {vdd}
ren en_drive en 200
vfilter_hold filter_hold_drive 0 0
rfilter_hold filter_hold_drive filter_hold 200
vfilter_hold_b filter_hold_b_drive 0 {vdd}
rfilter_hold_b filter_hold_b_drive filter_hold_b 200

* icp = 14
vicp0 icp0_drive 0 0
ricp0 icp0_drive icp0 200
vicp1 icp1_drive 0 {vdd}
ricp1 icp1_drive icp1 200
vicp2 icp2_drive 0 {vdd}
ricp2 icp2_drive icp2 200
vicp3 icp3_drive 0 {vdd}
ricp3 icp3_drive icp3 200

vpd pd_drive 0 0
rpd pd_drive pd 200
* the bias cell, its other outputs into the diodes that take them in the chip
xbias vdd_bench 0 pd ibias bias_vco bias_amp bias
xvco_diode bias_vco bias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode bias_amp bias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpfd vdd_pfd 0 ref fb hold up up_b down down_b pfd
xpump vdd_pump 0 up up_b down down_b ibias icp0 icp1 icp2 icp3 en vctrl charge_pump
xfilter vdd_bench 0 filter_hold filter_hold_b vctrl vtune loop_filter

* wires between blocks and the ring's tuning input
cw_fb fb 0 10f
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f
cw_ibias ibias 0 10f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f
cring vtune 0 0.1p

* vctrl is held at the window point, and the charge of each cycle is the
* integral of this source's current
vctrl vctrl 0 {0.5+frac*(vdd-1)}

* a second pump with static inputs gives the dc up and down currents. Under
* mismatch it is a sample of its own, not a copy of xpump.
vdd_check vdd_check 0 {vdd}
vcheck_up check_up_drive 0 {vdd}
rcheck_up check_up_drive check_up 200
vcheck_up_b check_up_b_drive 0 0
rcheck_up_b check_up_b_drive check_up_b 200
vcheck_down check_down_drive 0 0
rcheck_down check_down_drive check_down 200
vcheck_down_b check_down_b_drive 0 {vdd}
rcheck_down_b check_down_b_drive check_down_b 200
* the bias cell, its other outputs into the diodes that take them in the chip
xbias_check vdd_check 0 pd check_ibias bias_vco_check bias_amp_check bias
xvco_diode_check bias_vco_check bias_vco_check 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode_check bias_amp_check bias_amp_check 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcheck vdd_check 0 check_up check_up_b check_down check_down_b check_ibias icp0 icp1 icp2 icp3 en check_vctrl charge_pump
vcheck_vctrl check_vctrl 0 {0.5+frac*(vdd-1)}

.control
set errors = ( )
set mismatches = ( )
* vctrl is moved by alter, so that no window point reloads the circuit
foreach frac 0 0.25 0.5 0.75 1
  let level = 0.5 + $frac*(supply - 1)
  alter vctrl dc = $&level
  alter vcheck_vctrl dc = $&level
  tran 25p 105n 0 100p
  let full = v(vdd_bench)[0]
  set full = "$&full"
  let half = full/2
  set half = "$&half"

  * offset at the pins and charge into vctrl, cycles 2 to 5
  let delay = vector(4)
  let charge = vector(4)
  foreach cycle 2 3 4 5
    meas tran ref_edge when v(ref)=$half rise=$cycle
    meas tran fb_edge when v(fb)=$half rise=$cycle
    let start = ref_edge - 5n
    let stop = ref_edge + 15n
    meas tran cycle_charge integ i(vctrl) from=$&start to=$&stop
    let slot = $cycle - 2
    let delay[slot] = fb_edge - ref_edge
    let charge[slot] = cycle_charge
  end

  * zero of the charge, on the line through the two lead points or the line
  * through the two lag points, whichever holds there
  let slope_down = (charge[1] - charge[0])/(delay[1] - delay[0])
  let slope_up = (charge[3] - charge[2])/(delay[3] - delay[2])
  let zero_down = delay[1] - charge[1]/slope_down
  let zero_up = delay[2] - charge[2]/slope_up
  let error = zero_up
  if slope_up ge slope_down
    if zero_down lt zero_up
      let error = zero_down
    end
  else
    if zero_down gt zero_up
      let error = zero_down
    end
  end
  let error = 1e12*error
  set errors = ( $errors "$&error" )

  * reset pulse, output skew and power from the warm-up cycle at the centre
  if $frac eq 0.5
    meas tran up_rise when v(up)=$half rise=1
    meas tran down_rise when v(down)=$half rise=1
    meas tran up_fall when v(up)=$half fall=1
    meas tran down_fall when v(down)=$half fall=1
    let both_on = up_rise
    if down_rise gt up_rise
      let both_on = down_rise
    end
    let both_off = up_fall
    if down_fall lt up_fall
      let both_off = down_fall
    end
    let reset_width = 1e12*(both_off - both_on)
    set reset_width = "$&reset_width"
    meas tran up_b_fall when v(up_b)=$half fall=1
    meas tran down_b_fall when v(down_b)=$half fall=1
    meas tran up_b_rise when v(up_b)=$half rise=1
    meas tran down_b_rise when v(down_b)=$half rise=1
    let up_skew = 1e12*max(abs(up_b_fall - up_rise), abs(up_b_rise - up_fall))
    let down_skew = 1e12*max(abs(down_b_fall - down_rise), abs(down_b_rise - down_fall))
    set up_skew = "$&up_skew"
    set down_skew = "$&down_skew"
    meas tran pfd_current avg i(vdd_pfd) from=0 to=20n
    meas tran pump_current avg i(vdd_pump) from=0 to=20n
    let power = -1e6*full*(pfd_current + pump_current)
    set power = "$&power"
  end

  * dc currents of the static pump
  op
  let up_current = i(vcheck_vctrl)
  set up_current = "$&up_current"
  alter vcheck_up dc = 0
  alter vcheck_up_b dc = $full
  alter vcheck_down dc = $full
  alter vcheck_down_b dc = 0
  op
  let mismatch = 200*($up_current + i(vcheck_vctrl))/($up_current - i(vcheck_vctrl))
  set mismatches = ( $mismatches "$&mismatch" )
  alter vcheck_up dc = $full
  alter vcheck_up_b dc = 0
  alter vcheck_down dc = 0
  alter vcheck_down_b dc = $full
end

foreach value $errors
  echo "phase_error_ps = $value"
end
foreach value $mismatches
  echo "up_down_mismatch_pct = $value"
end
echo "reset_pulse_ps = $reset_width"
echo "up_skew_ps = $up_skew"
echo "down_skew_ps = $down_skew"
echo "power_uw = $power"
.endc

.end
