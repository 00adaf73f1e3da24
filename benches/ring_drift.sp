ring drift bench, a band frozen at one temperature extreme and used at the other
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/ring_vco.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

.param vdd=1.8 vt=0.9 band=0
.option method=trap
.csparam supply = {vdd}

* supplies, the ring on its own source for its power
vdd vdd 0 {vdd}
vddring vddring 0 {vdd}

* stand-in for the bias block output
ibias vdd ibias 10u

* controls through 200 ohm
ven en_drive 0 {vdd}
ren en_drive en 200
vhold hold_drive 0 0
rhold hold_drive hold 200
vband0 band0_drive 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3_drive 0 {vdd*(floor(band/8)-2*floor(band/16))}
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
rband3 band3_drive band3 200
vn0 n0_drive 0 0
vn1 n1_drive 0 {vdd}
vn2 n2_drive 0 {vdd}
rn0 n0_drive n0 200
rn1 n1_drive n1 200
rn2 n2_drive n2 200

* vtune through a resistor of the loop filter's order
vtune vtune_drive 0 {vt}
rtune vtune_drive vtune 6k

xring vddring 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco
xbuffer vdd 0 osc clk_out clock_buffer
xdivider vdd 0 osc n0 n1 n2 fb divider

* loads
cw_osc osc 0 8f
cw_fb fb 0 10f
cspine clk_out 0 200f

* kick, so that every run starts in oscillation
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}

.control
* the deck sets its own temperatures, -40 and 125 C, because the case is a change of temperature
* under a frozen band; reset restores the default, so the temperature is set after each reset
let half = supply/2
let low_edge = 0.5
let high_edge = supply - 0.5
let mid = supply/2
let target = 700e6
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let fmid = vector(32)
let chosen = vector(2)
let margin = vector(2)
let fguess = 100e6
let fnow = 0
let tnow = 0
let vnow = 0
let tries = 0
let side = 0
let other = 0
let band_index = 0
let best_error = 1e12
let error = 0
let flow_edge = 0
let fhigh_edge = 0
let run_band = 0

* band sweep at vdd/2 at each temperature
let side = 0
while side < 2
  let tnow = temps[side]
  let fguess = 100e6
  let band_index = 0
  while band_index < 16
    alterparam band = $&band_index
    alterparam vt = $&mid
    let tries = 0
    while tries < 3
      reset
      option temp = $&tnow
      let period = 1/fguess
      let tstop = 12*period
      let tmax = period/50
      tran $&tmax $&tstop 0 $&tmax
      meas tran tfirst when v(osc)=$&half rise=3
      meas tran tlast when v(osc)=$&half rise=7
      let fnow = 4/(tlast - tfirst)
      if fnow > 1.25*fguess
        let fguess = fnow
        let tries = tries + 1
      else
        let tries = 3
      end
    end
    let fmid[16*side + band_index] = fnow
    let fguess = fnow
    let band_index = band_index + 1
  end
  let best_error = 1e12
  let band_index = 0
  while band_index < 16
    let error = abs(fmid[16*side + band_index] - target)
    if error < best_error
      let best_error = error
      let chosen[side] = band_index
    end
    let band_index = band_index + 1
  end
  let side = side + 1
end

* window of each chosen band at the other temperature
let side = 0
while side < 2
  let other = 1 - side
  let tnow = temps[other]
  let run_band = chosen[side]
  alterparam band = $&run_band
  let edge = 0
  while edge < 2
    if edge = 0
      let vnow = low_edge
    else
      let vnow = high_edge
    end
    alterparam vt = $&vnow
    let fguess = 0.5*target
    let tries = 0
    while tries < 3
      reset
      option temp = $&tnow
      let period = 1/fguess
      let tstop = 12*period
      let tmax = period/50
      tran $&tmax $&tstop 0 $&tmax
      meas tran tfirst when v(osc)=$&half rise=3
      meas tran tlast when v(osc)=$&half rise=7
      let fnow = 4/(tlast - tfirst)
      if fnow > 1.25*fguess
        let fguess = fnow
        let tries = tries + 1
      else
        let tries = 3
      end
    end
    if edge = 0
      let flow_edge = fnow
    else
      let fhigh_edge = fnow
    end
    let edge = edge + 1
  end
  let margin[side] = 100*min(target - flow_edge, fhigh_edge - target)/target
  let side = side + 1
end

* figures
let band_cold = chosen[0]
let band_hot = chosen[1]
let margin_cold_to_hot_pct = margin[0]
let margin_hot_to_cold_pct = margin[1]
let drift_margin_pct = min(margin[0], margin[1])
let run_band = chosen[0]
let f_cold_mhz = fmid[run_band]/1e6
let f_hot_mhz = fmid[16 + run_band]/1e6
let drift_ppm_per_c = 1e6*(f_hot_mhz - f_cold_mhz)/(0.5*(f_hot_mhz + f_cold_mhz))/165
print band_cold band_hot margin_cold_to_hot_pct margin_hot_to_cold_pct f_cold_mhz f_hot_mhz
print drift_margin_pct drift_ppm_per_c
.endc

.end
