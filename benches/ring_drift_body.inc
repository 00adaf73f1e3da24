.param vdd=1.8 vt=0.9 band=0
* gmin stepping fails at most operating points of the extracted ring, so they go to source
* stepping at once, and rshunt (1 pS from every node) keeps that converging at ss and -40 C
.option method=trap klu gminsteps=0 rshunt=1e12
.csparam supply = {vdd}
.csparam settle = {settle_time}

* supplies, the ring on its own source
vdd vdd 0 {vdd}
vddring vddring 0 {vdd}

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
* the deck sets its own temperatures, -40 C and 125 C, because the case is a change of
* temperature under a frozen band, and sets them again after every reset, which restores
* the default
* band and vtune are set on their sources by alter, and the circuit is reset only where the
* temperature changes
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
let fguess = 0
let fnow = 0
let tnow = 0
let vnow = 0
let bnow = 0
let tries = 0
let side = 0
let other = 0
let bit = 0
let code = 0
let trial = 0
let last_code = 0
let last_f = 0
let flow_edge = 0
let fhigh_edge = 0
let run_band = 0
let edge = 0
let band_cold = 0
let band_hot = 0
let margin_cold_to_hot_pct = 0
let margin_hot_to_cold_pct = 0
let drift_margin_pct = 0
let f_cold_mhz = 0
let f_hot_mhz = 0
let drift_ppm_per_c = 0
let band_now = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let missing = 0

* band choice at vdd/2 at each temperature, as the controller makes it: a binary search over four
* bits for the highest band at or below the target, then the band above instead when the target
* lies above the midpoint of the two
* band 0 is run first, because the search never tries it and the last step needs it when the
* search ends there, while the band above the end is always one of the search's own trials
* each run guesses its frequency from the last one, as linear in the code plus three units of
* floor and tuning, and is repeated when it comes out more than 20% faster than the guess, or at
* half the guess when it shows too few edges, so tfirst and tlast may fail
* band 0 seeds no guess, because the ring is far from that line at the bottom, and band 8 came out
* 30% under a guess made from it, so that its run of eight guessed periods barely held rise=6
let side = 0
while side < 2
  let tnow = temps[side]
  reset
  option temp = $&tnow
  let last_code = 8
  let last_f = target
  let code = 0
  let bit = 16
  let trial = 0
  while bit >= 1
    let bnow = trial
    let vnow = mid
    let fguess = 0.9*last_f*(trial + 3)/(last_code + 3)
    let tries = 0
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
    while tries < 3
      let period = 1/fguess
      let tstop = settle + 8*period
      let tmax = period/50
      tran $&tmax $&tstop 0 $&tmax
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when v(osc)=$&half rise=2 td=$&settle
      meas tran tlast when v(osc)=$&half rise=6 td=$&settle
      if tlast > 0
        let fnow = 4/(tlast - tfirst)
        if fnow > 1.2*fguess
          let fguess = fnow
          let tries = tries + 1
        else
          let tries = 3
        end
      else
        let fnow = 0
        let fguess = 0.5*fguess
        let tries = tries + 1
      end
    end
    if fnow = 0
      let missing = missing + 1
      let fnow = fguess
    end
    let fmid[16*side + trial] = fnow
    if trial > 0
      let last_code = trial
      let last_f = fnow
    end
    if fnow <= target
      let code = trial
    end
    let bit = bit/2
    let trial = code + bit
  end
  if code < 15
    if target > 0.5*(fmid[16*side + code] + fmid[16*side + code + 1])
      let code = code + 1
    end
  end
  let chosen[side] = code
  let side = side + 1
end

* window of each chosen band at the other temperature, and the cold band at vdd/2 when hot
let side = 0
while side < 2
  let other = 1 - side
  let tnow = temps[other]
  reset
  option temp = $&tnow
  let run_band = chosen[side]
  let band_now = run_band
  let level0 = supply*(floor(band_now/1) - 2*floor(band_now/2))
  let level1 = supply*(floor(band_now/2) - 2*floor(band_now/4))
  let level2 = supply*(floor(band_now/4) - 2*floor(band_now/8))
  let level3 = supply*(floor(band_now/8) - 2*floor(band_now/16))
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  let edge = 0
  while edge < 3
    if edge = 0
      let vnow = low_edge
      let fguess = 0.75*target
    end
    if edge = 1
      let vnow = high_edge
      let fguess = 0.95*target
    end
    if edge = 2
      let vnow = mid
      let fguess = 0.8*fmid[16*side + run_band]
    end
    alter vtune dc = $&vnow
    let tries = 0
    while tries < 3
      let period = 1/fguess
      let tstop = settle + 8*period
      let tmax = period/50
      tran $&tmax $&tstop 0 $&tmax
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when v(osc)=$&half rise=2 td=$&settle
      meas tran tlast when v(osc)=$&half rise=6 td=$&settle
      if tlast > 0
        let fnow = 4/(tlast - tfirst)
        if fnow > 1.2*fguess
          let fguess = fnow
          let tries = tries + 1
        else
          let tries = 3
        end
      else
        let fnow = 0
        let fguess = 0.5*fguess
        let tries = tries + 1
      end
    end
    if fnow = 0
      let missing = missing + 1
      let fnow = fguess
    end
    if edge = 0
      let flow_edge = fnow
    end
    if edge = 1
      let fhigh_edge = fnow
    end
    if edge = 2
      let fmid[16*other + run_band] = fnow
    end
    let edge = edge + 1
    if side = 1
      if edge = 2
        let edge = 3
      end
    end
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
if missing > 0
  echo drift_margin_pct = failed
end
.endc
