* gmin stepping fails at most operating points of the ring decks, so they go to source stepping at
* once, and rshunt (1 pS from every node) keeps that converging
.option method=trap klu gminsteps=0 noopiter rshunt=1e12
.csparam supply = {vdd}
.csparam startup = {settle_time}
.csparam regulated = {regulated}

* supplies, the ring on its own source
vdd vdd 0 {vdd} ac 1
vddring vddring 0 {vdd} ac 1

* bias cell, its other outputs into the diodes that take them in the chip
vpd pd_drive 0 0
rpd pd_drive pd 200
xbias vdd 0 pd ibias_cp ibias ibias_amp bias
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibias ibias 0 10f

* controls through 200 ohm
ven en_drive 0 {vdd}
ren en_drive en 200
vhold hold_drive 0 0
rhold hold_drive hold 200
vband0 band0_drive 0 0
vband1 band1_drive 0 0
vband2 band2_drive 0 0
vband3 band3_drive 0 0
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

xbuffer vdd 0 osc clk_out clock_buffer
xdivider vdd 0 osc n0 n1 n2 fb divider

* loads
cw_osc osc 0 8f
cw_fb fb 0 10f
cspine clk_out 0 200f

.control
* every vector below lives in the const plot, so the transient plots do not hide it
let half = supply/2
let mid = supply/2
let low_edge = 0.5
let high_edge = supply - 0.5
let target = 700e6
let step = 0.045
let tune_step = 0.1
let window = 4
let fmid = 0*vector(16)
let tried = 0*vector(16)
let steps_per_volt = 3.5
let code = 0
let bit = 8
let trial = 8
let last_code = 8
let last_f = target
let bnow = 0
let vnow = mid
let vdd_now = 0
let fguess = 0
let fnow = 0
let tries = 0
let period = 0
let tstop = 0
let tmax = 0
let first_rise = 0
let last_rise = 0
let edge_first = 0
let edge_last = 0
let rise_last = window + 2
let vreg_mean = 0
let v_last = 0
let f_last = 0
let slope = 0
let attempt = 0
let done = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let band_700 = 0
let vtune_700 = 0
let f_nominal_mhz = 0
let f_vdd_high_mhz = 0
let f_vdd_low_mhz = 0
let f_ring_high_mhz = 0
let f_ring_low_mhz = 0
let ring_step_v = step
let f_tune_high_mhz = 0
let f_tune_low_mhz = 0
let vreg_nominal_v = 0
let vreg_tune_high_v = 0
let vreg_tune_low_v = 0
let current_mean = 0
let running_current_ma = 0
let operating_current_ma = 0
let vreg_operating_v = 0
set wr_singlescale
set wr_vecnames
if regulated > 0
  let steps_per_volt = 2
end

* band and vtune are set on their sources by alter, so that no run reloads the circuit

* binary search over four bits at vdd/2 for the highest band at or below 700 MHz, then the band
* above instead when 700 MHz lies above the midpoint of the two. Each run guesses its frequency
* as linear in the code plus three units, is repeated when it comes out more than 20% faster
* than the guess and at a lower guess when it shows too few edges, so first_rise and last_rise
* may fail.
while bit >= 1
  let bnow = trial
  let fguess = 0.9*last_f*(trial + 3)/(last_code + 3)
  let level0 = supply*(floor(bnow/1) - 2*floor(bnow/2))
  let level1 = supply*(floor(bnow/2) - 2*floor(bnow/4))
  let level2 = supply*(floor(bnow/4) - 2*floor(bnow/8))
  let level3 = supply*(floor(bnow/8) - 2*floor(bnow/16))
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vtune dc = $&mid
  let tries = 0
  while tries < 3
    let period = 1/fguess
    let tstop = startup + 8*period
    let tmax = period/50
    tran $&tmax $&tstop 0 $&tmax
    let first_rise = -1
    let last_rise = -1
    meas tran first_rise when v(osc)=$&half rise=2 td=$&startup
    meas tran last_rise when v(osc)=$&half rise=6 td=$&startup
    if last_rise > 0
      let fnow = 4/(last_rise - first_rise)
      if fnow > 1.2*fguess
        let fguess = fnow
        let tries = tries + 1
      else
        let tries = 3
      end
    else
      let fnow = 0
      let fguess = 0.6*fguess
      let tries = tries + 1
    end
  end
  let fmid[bnow] = fnow
  let tried[bnow] = 1
  let last_code = trial
  let last_f = fnow
  if fnow <= target
    let code = trial
  end
  let bit = bit/2
  let trial = code + bit

  * band 0 is read only when the search ends there, because no trial reaches it
  if bit < 1
    if code = 0
      if tried[0] = 0
        let bit = 1
        let trial = 0
      end
    end
  end
end
if code < 15
  if target > 0.5*(fmid[code] + fmid[code + 1])
    let code = code + 1
  end
end
let band_700 = code

* vtune for 700 MHz in that band by secant steps, from a first gain in band steps a volt. These
* runs and the supply steps after them share a time step fixed by 700 MHz, so that the steps
* differ from the base run only in the supply.
let level0 = supply*(floor(code/1) - 2*floor(code/2))
let level1 = supply*(floor(code/2) - 2*floor(code/4))
let level2 = supply*(floor(code/4) - 2*floor(code/8))
let level3 = supply*(floor(code/8) - 2*floor(code/16))
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
let period = 1/target
let tmax = period/50
let tstop = startup + (window + 6)*period
let v_last = mid
let f_last = fmid[code]
let slope = 0.15*target
if code < 15
  if tried[code + 1] > 0
    let slope = steps_per_volt*(fmid[code + 1] - fmid[code])
  end
end
if slope <= 0
  let slope = 0.15*target
end
let vnow = mid + (target - f_last)/slope
while done = 0
  if vnow > high_edge
    let vnow = high_edge
  end
  if vnow < low_edge
    let vnow = low_edge
  end
  alter vtune dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
  meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
  let fnow = window/(edge_last - edge_first)
  let attempt = attempt + 1
  if abs(fnow - target) < 0.005*target
    let done = 1
  end
  if attempt >= 4
    let done = 1
  end
  if done = 0
    if abs(vnow - v_last) > 1e-3
      let slope = (fnow - f_last)/(vnow - v_last)
    end
    if slope <= 0
      let slope = 0.15*target
    end
    let v_last = vnow
    let f_last = fnow
    let vnow = vnow + (target - fnow)/slope
  end
end
let vtune_700 = vnow
let f_nominal_mhz = fnow/1e6
if regulated > 0
  meas tran vreg_mean avg v(xring.vreg) from=$&edge_first to=$&edge_last
  meas tran current_mean avg i(vddring) from=$&edge_first to=$&edge_last
  let vreg_nominal_v = vreg_mean
  let running_current_ma = -current_mean*1e3
end

* the whole supply stepped by +-45 mV
let vdd_now = supply + step
alter vdd dc = $&vdd_now
alter vddring dc = $&vdd_now
tran $&tmax $&tstop 0 $&tmax
meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
let f_vdd_high_mhz = window/(edge_last - edge_first)/1e6
let vdd_now = supply - step
alter vdd dc = $&vdd_now
alter vddring dc = $&vdd_now
tran $&tmax $&tstop 0 $&tmax
meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
let f_vdd_low_mhz = window/(edge_last - edge_first)/1e6
alter vdd dc = $&supply
alter vddring dc = $&supply

* the ring's gain from its own supply: the bare ring's source stepped alone, and the regulated
* ring's vreg moved through vtune and read as its mean over the measured cycles
if regulated = 0
  let vdd_now = supply + step
  alter vddring dc = $&vdd_now
  tran $&tmax $&tstop 0 $&tmax
  meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
  meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
  let f_ring_high_mhz = window/(edge_last - edge_first)/1e6
  let vdd_now = supply - step
  alter vddring dc = $&vdd_now
  tran $&tmax $&tstop 0 $&tmax
  meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
  meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
  let f_ring_low_mhz = window/(edge_last - edge_first)/1e6
  alter vddring dc = $&supply
  print band_700 vtune_700 f_nominal_mhz f_vdd_high_mhz f_vdd_low_mhz f_ring_high_mhz f_ring_low_mhz ring_step_v
else
  let vnow = vtune_700 + tune_step
  alter vtune dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
  meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
  meas tran vreg_mean avg v(xring.vreg) from=$&edge_first to=$&edge_last
  let f_tune_high_mhz = window/(edge_last - edge_first)/1e6
  let vreg_tune_high_v = vreg_mean
  let vnow = vtune_700 - tune_step
  alter vtune dc = $&vnow
  tran $&tmax $&tstop 0 $&tmax
  meas tran edge_first when v(osc)=$&half rise=2 td=$&startup
  meas tran edge_last when v(osc)=$&half rise=$&rise_last td=$&startup
  meas tran vreg_mean avg v(xring.vreg) from=$&edge_first to=$&edge_last
  let f_tune_low_mhz = window/(edge_last - edge_first)/1e6
  let vreg_tune_low_v = vreg_mean
  alter vtune dc = $&vtune_700

  * vreg against the supply, with the ring at its operating point as the regulator's load. That
  * point has every stage at its threshold, so its current and vreg are printed beside the
  * running ones.
  op
  let operating_current_ma = -i(vddring)*1e3
  let vreg_operating_v = v(xring.vreg)
  ac dec 20 10k 100meg
  let vreg_gain = mag(v(xring.vreg))
  wrdata supply_ac.txt vreg_gain
  print band_700 vtune_700 f_nominal_mhz f_vdd_high_mhz f_vdd_low_mhz f_tune_high_mhz f_tune_low_mhz
  print vreg_nominal_v vreg_tune_high_v vreg_tune_low_v
  print running_current_ma operating_current_ma vreg_operating_v
end
.endc
