duty bench, clk_out duty cycle at each output frequency in the band and at the vtune that give it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/ring_vco.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

.param vdd=1.8 vt=0.9 band=0
* gmin stepping fails at most operating points of the extracted ring, so they go to source
* stepping at once, and rshunt (1 pS from every node) keeps that converging at ss and -40 C
.option method=trap klu gminsteps=0 rshunt=1e12
.csparam supply = {vdd}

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

xring vdd 0 vtune band0 band1 band2 band3 ibias en hold osc ring_vco
xbuffer vdd 0 osc clk_out clock_buffer
xdivider vdd 0 osc n0 n1 n2 fb divider

* loads
cw_osc osc 0 8f
cw_fb fb 0 10f
cspine clk_out 0 200f

* kick, so that every run starts in oscillation
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(xring.n4)={vdd} v(xring.n5)={vdd}

.control
* every vector below lives in the const plot, so the transient plots do not hide it
let half = supply/2
let mid = supply/2
let low_edge = 0.5
let high_edge = supply - 0.5
let fmid = 0*vector(16)
let ftop = 0*vector(16)
let target = 0
let target_mhz = 0
let target_index = 0
let stage = 0
let code = 0
let bit = 0
let trial = 0
let chosen = 0
let run = 0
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
let vtune_first = 0
let v_other = 0
let f_other = 0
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

* band 8 is first guessed at 0.92 of 720 MHz, which is under its vdd/2 frequency at ff and -40 C
* and 12% over it at ss and 125 C. Every later guess is scaled from the last band measured, as
* linear in the code plus four steps of floor.
let last_code = 8
let last_f = 720e6

while target_index < 7
  let target = 400e6 + 50e6*target_index
  let target_mhz = target/1e6
  let code = 0
  let bit = 16
  let stage = 0

  * stages 0 to 3 search the bits at vdd/2, 4 and 5 read the chosen band at vdd/2 and at the
  * top of the window, each only where no earlier target has
  while stage < 6
    let run = 0
    if stage < 4
      let bit = bit/2
      let trial = code + bit
      if fmid[trial] = 0
        let run = 1
        let bnow = trial
        let vnow = mid
        let fguess = 0.92*last_f*(trial + 4)/(last_code + 4)
      end
    end
    if stage = 4
      let chosen = code
      if fmid[chosen] = 0
        let run = 1
        let bnow = chosen
        let vnow = mid
        let fguess = 0.92*last_f*(chosen + 4)/(last_code + 4)
      end
    end
    if stage = 5
      if ftop[chosen] = 0
        let run = 1
        let bnow = chosen
        let vnow = high_edge
        let fguess = 1.05*fmid[chosen]
      end
    end

    * frequency at osc over 4 cycles from the second rising edge, in 7 cycles of the guess
    * a run more than 20% faster than its guess is repeated at the measured frequency, to keep
    * 50 steps a cycle, and one too slow to show six edges is repeated at a lower guess, so
    * first_rise and last_rise may fail
    if run > 0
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
        let tstop = 7*period
        let tmax = period/50
        tran $&tmax $&tstop 0 $&tmax
        let first_rise = -1
        let last_rise = -1
        meas tran first_rise when v(osc)=$&half rise=2
        meas tran last_rise when v(osc)=$&half rise=6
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
      if fnow > 0
        let last_code = bnow
        let last_f = fnow
      end
    end

    if stage < 4
      if run > 0
        let fmid[trial] = fnow
      end
      if fmid[trial] <= target
        let code = trial
      end
    end
    if stage = 4
      if run > 0
        let fmid[chosen] = fnow
      end
    end
    if stage = 5
      if run > 0
        let ftop[chosen] = fnow
      end
    end
    let stage = stage + 1
  end

  * vtune interpolated in the upper half of the chosen band
  let vtune_first = mid + (target - fmid[chosen])*(high_edge - mid)/(ftop[chosen] - fmid[chosen])
  let vnow = vtune_first

  * duty run, 125 steps a cycle and settled after 3 cycles, repeated once with a secant step
  * when its frequency is more than 1% off the target
  let attempt = 0
  while attempt < 2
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
    let settle = 3*period
    let tstop = settle + (duty_cycles + 2)*period
    tran $&tmax $&tstop 0 $&tmax
    meas tran run_start when v(osc)=$&half rise=1 td=$&settle
    meas tran run_end when v(osc)=$&half rise=$&duty_cycles td=$&run_start
    let fnow = duty_cycles/(run_end - run_start)
    let attempt = attempt + 1
    if abs(fnow - target) < 0.01*target
      let attempt = 2
    end
    if attempt = 1
      let v_other = mid
      let f_other = fmid[chosen]
      if fnow < target
        let v_other = high_edge
        let f_other = ftop[chosen]
      end
      let vnow = vnow + (target - fnow)*(v_other - vnow)/(f_other - fnow)
    end
  end
  let vtune_final = vnow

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

  set label = $&target_mhz
  echo duty_band_{$label} = $&chosen
  echo duty_vtune_{$label} = $&vtune_final
  if duty_valid > 0
    let frequency_mhz = 1/duty_period/1e6
    echo duty_frequency_{$label}_mhz = $&frequency_mhz
  end
  let target_index = target_index + 1
end
.endc

.end
