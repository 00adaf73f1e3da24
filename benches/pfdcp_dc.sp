charge pump dc currents by code, and the loads that pfd and pump present

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/pfd.spice
.include ../ip/charge_pump.spice
.param vdd=1.8
.param frac=0.5 bit0=0 bit1=1 bit2=1 bit3=1

vdd_bench vdd_bench 0 {vdd}

* static steering inputs through 200 ohm, up on and down off to start
vup up_drive 0 {vdd}
rup up_drive up 200
vup_b up_b_drive 0 0
rup_b up_b_drive up_b 200
vdown down_drive 0 0
rdown down_drive down 200
vdown_b down_b_drive 0 {vdd}
rdown_b down_b_drive down_b 200
ven en_drive 0 {vdd}
ren en_drive en 200
vicp0 icp0_drive 0 {bit0*vdd}
ricp0 icp0_drive icp0 200
vicp1 icp1_drive 0 {bit1*vdd}
ricp1 icp1_drive icp1 200
vicp2 icp2_drive 0 {bit2*vdd}
ricp2 icp2_drive icp2 200
vicp3 icp3_drive 0 {bit3*vdd}
ricp3 icp3_drive icp3 200
vpd pd_drive 0 0
rpd pd_drive pd 200
* the bias cell, its other outputs into the diodes that take them in the chip
xbias vdd_bench 0 pd ibias bias_vco bias_amp bias
xvco_diode bias_vco bias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode bias_amp bias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibias ibias 0 10f

xpump vdd_bench 0 up up_b down down_b ibias icp0 icp1 icp2 icp3 en vctrl charge_pump
vctrl vctrl 0 dc {0.5+frac*(vdd-1)} ac 1

* pfd with both inputs low and hold released, fb driven for its capacitance
vref ref 0 0
vfb fb 0 dc 0 ac 1
vhold hold 0 0
xpfd vdd_bench 0 ref fb hold pfd_up pfd_up_b pfd_down pfd_down_b pfd

.control
op
let full = v(vdd_bench)
set full = "$&full"

* up and down currents for codes 5, 8, 14 and 15 at the five window points, and each code's
* current per unit at the middle of the window
set up_units = ( )
set down_units = ( )
foreach code 5 8 14 15
  let bits = vector(4)
  let rest = $code
  let index = 0
  while index lt 4
    let bits[index] = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let index = index + 1
  end
  let value = bits[0]
  alterparam bit0 = $&value
  let value = bits[1]
  alterparam bit1 = $&value
  let value = bits[2]
  alterparam bit2 = $&value
  let value = bits[3]
  alterparam bit3 = $&value
  foreach frac 0 0.25 0.5 0.75 1
    alterparam frac = $frac
    reset
    op
    let up_current = i(vctrl)
    set up_current = "$&up_current"
    alter vup dc = 0
    alter vup_b dc = $full
    alter vdown dc = $full
    alter vdown_b dc = 0
    op
    let mismatch = 200*($up_current + i(vctrl))/($up_current - i(vctrl))
    echo "up_down_mismatch_pct_icp$code = $&mismatch"
    if $frac eq 0.5
      let up_ua = 1e6*$up_current
      let down_ua = -1e6*i(vctrl)
      echo "up_current_ua_icp$code = $&up_ua"
      echo "down_current_ua_icp$code = $&down_ua"
      let unit = up_ua/$code
      set up_units = ( $up_units $&unit )
      let unit = down_ua/$code
      set down_units = ( $down_units $&unit )
    end
  end
end

* largest departure of a code's current per unit from code 15's, up or down
* pump code error
let up_unit = vector(4)
let down_unit = vector(4)
let up_count = 0
foreach unit $up_units
  if up_count lt 4
    let up_unit[up_count] = $unit
  end
  let up_count = up_count + 1
end
let down_count = 0
foreach unit $down_units
  if down_count lt 4
    let down_unit[down_count] = $unit
  end
  let down_count = down_count + 1
end
if up_count eq 4 and down_count eq 4 and up_unit[3] gt 0 and down_unit[3] gt 0
  let up_error = vecmax(abs(up_unit/up_unit[3] - 1))
  let down_error = vecmax(abs(down_unit/down_unit[3] - 1))
  let pump_code_error_pct = 100*up_error
  if down_error gt up_error
    let pump_code_error_pct = 100*down_error
  end
  print pump_code_error_pct
else
  echo "pump code error: $&up_count up and $&down_count down currents, 4 positive ones expected"
end
* end of pump code error

* capacitance at vctrl with both currents in the dummy, then with up steered
* to vctrl at the top of the window, icp = 14, and at fb
alterparam bit0 = 0
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
foreach frac 0 0.5 1
  alterparam frac = $frac
  reset
  alter vup dc = 0
  alter vup_b dc = $full
  ac lin 1 1meg 1meg
  let vctrl_capacitance_ff = -1e15*imag(i(vctrl))/(2*pi*1e6)
  print vctrl_capacitance_ff
end
alter vup dc = $full
alter vup_b dc = 0
ac lin 1 1meg 1meg
let vctrl_capacitance_up_ff = -1e15*imag(i(vctrl))/(2*pi*1e6)
let fb_capacitance_ff = -1e15*imag(i(vfb))/(2*pi*1e6)
print vctrl_capacitance_up_ff fb_capacitance_ff

* dummy node against vctrl with both currents steered to it, icp = 14
foreach frac 0 0.25 0.5 0.75 1
  alterparam frac = $frac
  reset
  alter vup dc = 0
  alter vup_b dc = $full
  op
  let dummy_offset_mv = 1000*(v(xpump.dummy) - v(vctrl))
  print dummy_offset_mv
end
.endc

.end
