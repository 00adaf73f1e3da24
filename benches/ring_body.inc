.param vdd=1.8 vt=0.9 band=0
* gmin stepping fails at most operating points of the extracted ring, so they go to source
* stepping at once, and rshunt (1 pS from every node) keeps that converging at ss and -40 C
.option method=trap klu gminsteps=0 noopiter rshunt=1e12
.csparam supply = {vdd}
.csparam settle = {settle_time}

* autostop ends each band point's run at the last edge that it measures, the fourth rising
* edge of osc. The runs at 700 MHz clear it and run their full 7 cycles.
.option autostop
.meas tran last_edge when v(osc)={vdd/2} rise=4 td={settle_time}

* supplies, the ring on its own source for its power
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
* every vector below lives in the const plot, so the transient plots do not hide it
let half = supply/2
let points = vector(3)
let points[0] = 0.5
let points[1] = supply/2
let points[2] = supply - 0.5
let freq = vector(48)
let fguess = 250e6
let fnow = 0
let vnow = 0
let tries = 0
let edge = 0
let index = 0
let band_index = 0
let next = 0
let overlap_pct = 0
let monotonic = 1
let best = 0
let vt700 = 0
let segment = 0
let f_a = 0
let f_b = 0
let value = 0
let word = 0
let f_700_mhz = 0
let power_mw = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let kvco_700_mhz_per_v = 0
let band_700 = 0
let vtune_700 = 0
let missing = 0
set suffix = ( _lo_mhz _mid_mhz _hi_mhz )

* band and vtune are set on their sources by alter, so that no run reloads the circuit

* each run is measured over 2 cycles from the second rising edge, at a step of 1/50 of the period
* of a guess extrapolated from the bands below, and is repeated with the measured frequency when
* it comes out more than 20% faster than the guess, or at half the guess when it shows too few
* edges, so tfirst and tlast may fail. Its stop time of 10 guessed cycles is only a bound,
* because autostop ends it at the fourth rising edge. Band 0 at 0.5 V starts from 250 MHz,
* inside the spread of that point over the corners of the bare ring. A point that shows too few
* edges in every try fails the band plan's figures.
while band_index < 16
  let edge = 0
  while edge < 3
    let vnow = points[edge]
    let index = 3*band_index + edge
    if band_index > 1
      let fguess = 0.95*freq[index - 3]*freq[index - 3]/freq[index - 6]
    end
    if band_index = 1
      if edge = 0
        let fguess = 1.3*freq[0]
      else
        let fguess = 0.95*freq[edge]*freq[3]/freq[0]
      end
    end
    if band_index = 0
      if edge = 1
        let fguess = 1.3*freq[0]
      end
      if edge = 2
        let fguess = 0.95*freq[1]*freq[1]/freq[0]
      end
    end
    let level0 = supply*(floor(band_index/1) - 2*floor(band_index/2))
    let level1 = supply*(floor(band_index/2) - 2*floor(band_index/4))
    let level2 = supply*(floor(band_index/4) - 2*floor(band_index/8))
    let level3 = supply*(floor(band_index/8) - 2*floor(band_index/16))
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vband3 dc = $&level3
    alter vtune dc = $&vnow
    let tries = 0
    while tries < 3
      * band point measure
      let period = 1/fguess
      let tstop = settle + 10*period
      let tmax = period/50
      tran $&tmax $&tstop 0 $&tmax
      let tfirst = -1
      let tlast = -1
      meas tran tfirst when v(osc)=$&half rise=2 td=$&settle
      meas tran tlast when v(osc)=$&half rise=4 td=$&settle
      * end of band point measure
      if tlast > 0
        let fnow = 2/(tlast - tfirst)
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
    let freq[index] = fnow
    let edge = edge + 1
  end
  let band_index = band_index + 1
end

* band table
let band_index = 0
while band_index < 16
  let edge = 0
  while edge < 3
    let index = 3*band_index + edge
    let value = freq[index]/1e6
    let word = edge + 1
    if band_index < 10
      echo f_b0$&band_index$suffix[$&word] = $&value
    else
      echo f_b$&band_index$suffix[$&word] = $&value
    end
    let edge = edge + 1
  end
  if freq[index - 1] <= freq[index - 2]
    let monotonic = 0
  end
  if freq[index] <= freq[index - 1]
    let monotonic = 0
  end
  let band_index = band_index + 1
end

* limits of the band plan, with f_b00_mid_mhz and f_b15_mid_mhz in the table above
let f_low_mhz = freq[0]/1e6
let f_high_mhz = freq[47]/1e6
let tuning_monotonic = monotonic
print f_low_mhz f_high_mhz tuning_monotonic
if missing > 0
  echo f_low_mhz = failed
  echo f_high_mhz = failed
  echo overlap_pct = failed
end
let band_index = 0
while band_index < 15
  let index = 3*band_index
  let next = index + 3
  let overlap_pct = 100*(freq[index + 2] - freq[next])/(freq[index + 2] - freq[index])
  echo overlap_pct = $&overlap_pct
  let band_index = band_index + 1
end

* 700 MHz in the band that the controller chooses, at the vtune interpolated between the two
* points of that band around it
* the search ends at the highest band whose vdd/2 point is at or below 700 MHz, and the band
* above is taken instead when 700 MHz lies above the midpoint of the two
let band_index = 0
while band_index < 16
  let index = 3*band_index + 1
  if freq[index] <= 700e6
    let best = band_index
  end
  let band_index = band_index + 1
end
if best < 15
  let index = 3*best + 1
  if 700e6 > 0.5*(freq[index] + freq[index + 3])
    let best = best + 1
  end
end
let index = 3*best + 1
let segment = 0
if freq[index] > 700e6
  let segment = -1
end
let index = index + segment
let f_a = freq[index]
let f_b = freq[index + 1]
let edge = segment + 1
let vt700 = points[edge] + (700e6 - f_a)*(points[edge + 1] - points[edge])/(f_b - f_a)

* power and gain there, the gain over 50 mV above that vtune
let level0 = supply*(floor(best/1) - 2*floor(best/2))
let level1 = supply*(floor(best/2) - 2*floor(best/4))
let level2 = supply*(floor(best/4) - 2*floor(best/8))
let level3 = supply*(floor(best/8) - 2*floor(best/16))
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
alter vtune dc = $&vt700
option autostop=0
let fguess = 0.95*700e6
let period = 1/fguess
let tstop = settle + 7*period
let tmax = period/50
tran $&tmax $&tstop 0 $&tmax
meas tran tfirst when v(osc)=$&half rise=2 td=$&settle
meas tran tlast when v(osc)=$&half rise=6 td=$&settle
meas tran iring avg i(vddring) from=tfirst to=tlast
let f_700_mhz = 4/(tlast - tfirst)/1e6
let power_mw = -iring*supply*1e3
let vnow = vt700 + 0.05
alter vtune dc = $&vnow
tran $&tmax $&tstop 0 $&tmax
meas tran tfirst when v(osc)=$&half rise=2 td=$&settle
meas tran tlast when v(osc)=$&half rise=6 td=$&settle
let kvco_700_mhz_per_v = (4/(tlast - tfirst)/1e6 - f_700_mhz)/0.05
let band_700 = best
let vtune_700 = vt700
print band_700 vtune_700 f_700_mhz power_mw kvco_700_mhz_per_v
.endc
