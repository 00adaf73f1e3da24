.param vdd=1.8 vt=0.9 band=0
* gmin stepping fails at most operating points of the extracted ring, so they go to source
* stepping at once, and rshunt (1 pS from every node) keeps that converging at ss and -40 C
.option method=trap klu gminsteps=0 rshunt=1e12
.csparam supply = {vdd}
.csparam startup = {settle_time}
.csparam duty_startup = {duty_settle_time}
.csparam tune_gain = {tune_steps_per_volt}
.csparam floor_steps = {floor_band_steps}

vdd vdd 0 {vdd}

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
let fmid = 0*vector(16)
let target = 0
let target_mhz = 0
let target_index = 0
let seed = 0
let chosen = 0
let bnow = 0
let vnow = 0
let fguess = 0
let fnow = 0
let tries = 0
let period = 0
let tstop = 0
let tmax = 0
let first_rise = 0
let last_rise = 0
let seed_low = 0
let seed_high = 8
let seeds_valid = 0
let period_fixed = 0
let period_slope = 0
let scale = 1
let fit_ratio = 0*vector(16)
let nearest = 0
let distance = 0
let index = 0
let gain_low = tune_gain
let gain_high = tune_gain
let gain = 0
let steps_needed = 0
let tune_needed = 0
let steps_now = 0
let steps_last = 0
let v_last = 0
let v_next = 0
let fresh = 1
let paired = 0
let done = 0
let frequency_model = 0
let vtune_final = 0
let frequency_mhz = 0
let settle = 0
let attempt = 0
let run_start = 0
let run_end = 0
let duty_cycles = 4
let duty_valid = 0
let duty_period = 0
let duty_pct = 0
let duty_high = 0
let duty_first = 0
let duty_last = 0
let duty_fall = 0
let duty_rise = 0
let duty_next = 0
let cycle = 0
let band_now = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0

* band and vtune are set on their sources by alter, so that no run reloads the circuit

* two bands read at vdd/2: band 8, first guessed at 0.92 of 720 MHz, which is under its vdd/2
* frequency at ff and -40 C and 12% over it at ss and 125 C, then the band that band 8 puts
* nearest 400 MHz if the frequency were linear in the code plus four steps of floor
while seed < 2
  let bnow = seed_high
  let fguess = 0.92*720e6
  if seed = 1
    let seed_low = floor(400e6*(seed_high + 4)/fmid[seed_high] - 4 + 0.5)
    if seed_low < 0
      let seed_low = 0
    end
    if seed_low > seed_high - 2
      let seed_low = seed_high - 2
    end
    let bnow = seed_low
    let fguess = fmid[seed_high]*(seed_low + 4)/(seed_high + 4)
  end
  let vnow = mid

  * frequency at osc over 4 cycles from the second rising edge, in 7 cycles of the guess
  * a run more than 20% faster than its guess is repeated at the measured frequency, to keep
  * 50 steps a cycle, and one too slow to show six edges is repeated at a lower guess, so
  * first_rise and last_rise may fail
  let band_now = bnow
  let level0 = supply*(floor(band_now/1) - 2*floor(band_now/2))
  let level1 = supply*(floor(band_now/2) - 2*floor(band_now/4))
  let level2 = supply*(floor(band_now/4) - 2*floor(band_now/8))
  let level3 = supply*(floor(band_now/8) - 2*floor(band_now/16))
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vtune dc = $&vnow
  let tries = 0
  while tries < 3
    let period = 1/fguess
    let tstop = startup + 7*period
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
  let seed = seed + 1
  if fnow = 0
    let seed = 2
  end
end

* band formula of this sample, the vdd/2 period as a fixed delay plus one inverse to the stage
* current, which is linear in the code with a floor of floor_steps steps (the deck's
* floor_band_steps). vtune is counted in band steps of that current, at its own gain below and
* above vdd/2.
* band formula
let seeds_valid = 1
if fmid[seed_low] <= 0
  let seeds_valid = 0
end
if fmid[seed_high] <= fmid[seed_low]
  let seeds_valid = 0
end
if seeds_valid > 0
  let period_slope = (1/fmid[seed_low] - 1/fmid[seed_high])/(1/(seed_low + floor_steps) - 1/(seed_high + floor_steps))
  let period_fixed = 1/fmid[seed_high] - period_slope/(seed_high + floor_steps)
  let fit_ratio[seed_low] = 1
  let fit_ratio[seed_high] = 1
end
* end of band formula

while target_index < 7
  let target = 400e6 + 50e6*target_index
  let target_mhz = target/1e6
  if seeds_valid > 0
    * band whose vdd/2 frequency is nearest the target, as the controller keeps it, from the
    * formula scaled by its ratio to the runs of the nearest band that has one
    * band choice
    let nearest = 15
    if 1/target > period_fixed
      let nearest = floor(period_slope/(1/target - period_fixed) - floor_steps + 0.5)
    end
    if nearest < 0
      let nearest = 0
    end
    if nearest > 15
      let nearest = 15
    end
    let scale = 0
    let distance = 0
    while scale = 0
      let index = nearest - distance
      if index >= 0
        let scale = fit_ratio[index]
      end
      let index = nearest + distance
      if scale = 0
        if index <= 15
          let scale = fit_ratio[index]
        end
      end
      let distance = distance + 1
      if distance > 15
        let scale = 1
      end
    end
    let steps_needed = 15
    if scale/target > period_fixed
      let steps_needed = period_slope/(scale/target - period_fixed) - floor_steps
    end
    let chosen = floor(steps_needed + 0.5)
    if chosen < 0
      let chosen = 0
    end
    if chosen > 15
      let chosen = 15
    end
    let tune_needed = steps_needed - chosen
    let vnow = mid + tune_needed/gain_high
    if tune_needed < 0
      let vnow = mid + tune_needed/gain_low
    end
    * end of band choice

    * duty run, 125 steps a cycle and settled after 3 cycles, repeated with a step on vtune while
    * its frequency is more than 1% off the target: first at the gain of its half, then by secant,
    * eight runs at most. The regulated ring at ff and -40 C tunes so little near the window's top
    * that four runs left targets of 6 of its 10 samples over 1% off, and six runs one of them.
    let attempt = 0
    let done = 0
    let fresh = 1
    let paired = 0
    while done = 0
      if vnow > high_edge
        let vnow = high_edge
      end
      if vnow < low_edge
        let vnow = low_edge
      end
      let band_now = chosen
      let level0 = supply*(floor(band_now/1) - 2*floor(band_now/2))
      let level1 = supply*(floor(band_now/2) - 2*floor(band_now/4))
      let level2 = supply*(floor(band_now/4) - 2*floor(band_now/8))
      let level3 = supply*(floor(band_now/8) - 2*floor(band_now/16))
      alter vband0 dc = $&level0
      alter vband1 dc = $&level1
      alter vband2 dc = $&level2
      alter vband3 dc = $&level3
      alter vtune dc = $&vnow
      let period = 1/target
      let tmax = period/125
      let settle = duty_startup + 3*period
      let tstop = settle + (duty_cycles + 2)*period
      tran $&tmax $&tstop 0 $&tmax
      meas tran run_start when v(osc)=$&half rise=1 td=$&settle
      meas tran run_end when v(osc)=$&half rise=$&duty_cycles td=$&run_start
      let fnow = duty_cycles/(run_end - run_start)
      let attempt = attempt + 1
      if abs(fnow - target) < 0.01*target
        let done = 1
      end
      if attempt >= 8
        let done = 1
      end

      let steps_now = period_slope/(scale/fnow - period_fixed) - floor_steps - chosen
      let gain = gain_high
      if vnow < mid
        let gain = gain_low
      end
      if fresh = 0
        if abs(vnow - v_last) > 0.01
          let gain = (steps_now - steps_last)/(vnow - v_last)
          let paired = 1
        end
      end
      if gain < 1
        let gain = 1
      end
      if gain > 10
        let gain = 10
      end
      if paired > 0
        if vnow + v_last < 2*mid
          let gain_low = gain
        else
          let gain_high = gain
        end
      end
      let v_next = vnow + (tune_needed - steps_now)/gain
      let v_last = vnow
      let steps_last = steps_now
      let fresh = 0

      * a step out of the window goes on in the next band, where it needs one band step less
      if done = 0
        if v_next > high_edge
          if chosen < 15
            let chosen = chosen + 1
            let tune_needed = tune_needed - 1
            let v_next = mid + (gain*(v_next - mid) - 1)/gain_low
            let fresh = 1
            let paired = 0
          end
        end
        if v_next < low_edge
          if chosen > 0
            let chosen = chosen - 1
            let tune_needed = tune_needed + 1
            let v_next = mid + (gain*(v_next - mid) + 1)/gain_high
            let fresh = 1
            let paired = 0
          end
        end
        let vnow = v_next
      end
    end
    let vtune_final = vnow

    * the last run sets the ratio of its band to the formula. A run well away from vdd/2 that no
    * secant has paired sets the gain of its half first, so that it leaves the ratio as it was.
    if paired = 0
      if abs(vnow - mid) >= 0.05
        let gain = steps_now/(vnow - mid)
        if gain < 1
          let gain = 1
        end
        if gain > 10
          let gain = 10
        end
        if vnow < mid
          let gain_low = gain
        else
          let gain_high = gain
        end
      end
    end
    let gain = gain_high
    if vnow < mid
      let gain = gain_low
    end
    let frequency_model = scale/(period_fixed + period_slope/(chosen + floor_steps + gain*(vnow - mid)))
    let fit_ratio[chosen] = scale*fnow/frequency_model

    * duty measure
    let duty_valid = 1
    let duty_high = 0
    let duty_first = -1
    meas tran duty_first when v(clk_out)=$&half rise=1 td=$&settle
    let duty_last = duty_first
    if duty_first < 0
      let duty_valid = 0
    end
    let cycle = 1
    while cycle <= duty_cycles
      let duty_next = cycle + 1
      let duty_fall = -1
      let duty_rise = -1
      if duty_valid > 0
        meas tran duty_fall when v(clk_out)=$&half fall=$&cycle td=$&duty_first
        meas tran duty_rise when v(clk_out)=$&half rise=$&duty_next td=$&settle
      end
      if duty_fall <= duty_last
        let duty_valid = 0
      end
      if duty_rise <= duty_fall
        let duty_valid = 0
      end
      let duty_high = duty_high + duty_fall - duty_last
      let duty_last = duty_rise
      let cycle = cycle + 1
    end
    if duty_valid > 0
      let duty_period = (duty_last - duty_first)/duty_cycles
      let duty_pct = 100*duty_high/(duty_last - duty_first)
      echo duty_pct = $&duty_pct
    else
      echo duty_pct = failed
    end
    * end of duty measure

    * a run left more than 1% off its target reads no duty cycle of that frequency
    if abs(fnow - target) >= 0.01*target
      echo duty_pct = failed
    end

    set label = $&target_mhz
    echo duty_band_{$label} = $&chosen
    echo duty_vtune_{$label} = $&vtune_final
    if duty_valid > 0
      let frequency_mhz = 1/duty_period/1e6
      echo duty_frequency_{$label}_mhz = $&frequency_mhz
    end
  else
    echo duty_pct = failed
  end
  let target_index = target_index + 1
end
.endc
