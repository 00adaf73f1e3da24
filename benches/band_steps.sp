band steps of ring_vco at vdd/2, every band in one transient with hold high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/ring_vco.spice
.include ../ip/clock_buffer.spice
.include ../ip/divider.spice

.param vdd=1.8
* source stepping at once with 1 pS on every node, as in the ring bench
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
* hold is high as in the band search, so the band line filters are bypassed and each band
* settles within a few cycles. The band sources start at band 15 for the probe run.
ven en_drive 0 {vdd}
ren en_drive en 200
vhold hold_drive 0 {vdd}
rhold hold_drive hold 200
vband0 band0_drive 0 pwl(0 {vdd} 1 {vdd})
vband1 band1_drive 0 pwl(0 {vdd} 1 {vdd})
vband2 band2_drive 0 pwl(0 {vdd} 1 {vdd})
vband3 band3_drive 0 pwl(0 {vdd} 1 {vdd})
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
vtune vtune_drive 0 {vdd/2}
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
let edge = 100e-12
let settle = 3
let settle_first = 5
let cycles = 4
let last_rise = cycles + 1
let period = 0
let tmax = 0
let longest = 0
let slot_end = 0
let finish = 0
let window = 0
let band = 0
let index = 0
let value = 0
let failed = 0
let slot_start = vector(17)
let read_start = vector(16)
let freq = vector(16)
let pwl0 = vector(62)
let pwl1 = vector(62)
let pwl2 = vector(62)
let pwl3 = vector(62)
let band_step = vector(16)
let band_step_mhz = 0
let share = 0
let carry_step_low = 0
let carry_step_high = 0
set unit = _mhz

* band 15 from its operating point sets the time step, 50 a cycle
tran 14p 10n 0 14p
meas tran probe_first when v(osc)=$&half rise=2
meas tran probe_last when v(osc)=$&half rise=6
let period = (probe_last - probe_first)/4
let tmax = period/50

* slots of the bands
* each slot is sized for a period of 24/(5 + band) periods of band 15, at least 20% above the
* band's own period at every corner, also with a band leg one unit short
let slot_end = 0
let band = 0
while band < 16
  let longest = period*24/(5 + band)
  let slot_start[band] = slot_end
  if band = 0
    let read_start[band] = slot_end + settle_first*longest
  else
    let read_start[band] = slot_end + settle*longest
  end
  let slot_end = read_start[band] + (cycles + 1)*longest
  let band = band + 1
end
let slot_start[16] = slot_end

* band sources, each bit stepped at the start of every slot
let pwl0 = 0*pwl0
let pwl1 = 0*pwl1
let pwl2 = 0*pwl2
let pwl3 = 0*pwl3
let band = 1
while band < 16
  let index = 4*band - 2
  let pwl0[index] = slot_start[band]
  let pwl1[index] = slot_start[band]
  let pwl2[index] = slot_start[band]
  let pwl3[index] = slot_start[band]
  let pwl0[index + 1] = supply*(floor((band - 1)/1) - 2*floor((band - 1)/2))
  let pwl1[index + 1] = supply*(floor((band - 1)/2) - 2*floor((band - 1)/4))
  let pwl2[index + 1] = supply*(floor((band - 1)/4) - 2*floor((band - 1)/8))
  let pwl3[index + 1] = supply*(floor((band - 1)/8) - 2*floor((band - 1)/16))
  let pwl0[index + 2] = slot_start[band] + edge
  let pwl1[index + 2] = slot_start[band] + edge
  let pwl2[index + 2] = slot_start[band] + edge
  let pwl3[index + 2] = slot_start[band] + edge
  let pwl0[index + 3] = supply*(floor(band/1) - 2*floor(band/2))
  let pwl1[index + 3] = supply*(floor(band/2) - 2*floor(band/4))
  let pwl2[index + 3] = supply*(floor(band/4) - 2*floor(band/8))
  let pwl3[index + 3] = supply*(floor(band/8) - 2*floor(band/16))
  let band = band + 1
end
alter @vband0[pwl] = [ $&pwl0 ]
alter @vband1[pwl] = [ $&pwl1 ]
alter @vband2[pwl] = [ $&pwl2 ]
alter @vband3[pwl] = [ $&pwl3 ]

* every band from band 0 up
let finish = slot_start[16]
tran $&tmax $&finish 0 $&tmax

* a band without its edges, or read past its slot, stays at -1 and prints failed
let band = 0
while band < 16
  let freq[band] = -1
  let window = read_start[band]
  meas tran first_$&band when v(osc)=$&half rise=1 td=$&window
  meas tran last_$&band when v(osc)=$&half rise=$&last_rise td=$&window
  let freq[band] = cycles/(last_$&band - first_$&band)
  if freq[band] > 0
    if last_$&band > slot_start[band + 1]
      let freq[band] = -1
    end
  end
  let value = freq[band]/1e6
  if freq[band] > 0
    if band < 10
      echo f_b0$&band$unit = $&value
    else
      echo f_b$&band$unit = $&value
    end
  else
    let failed = failed + 1
    if band < 10
      echo f_b0$&band$unit = failed
    else
      echo f_b$&band$unit = failed
    end
  end
  let band = band + 1
end

* steps at the major carries, bands 1 to 2, 3 to 4 and 7 to 8
* each carry step is divided by the mean of the two steps beside it, which switch band 0's leg
* alone. The ring's own step falls from about 1.3 to 0.7 of the mean step over the code, and
* the local reference keeps that curvature out of the half-LSB bound.
if failed = 0
  let band = 1
  while band < 16
    let band_step[band] = freq[band] - freq[band - 1]
    let band = band + 1
  end
  let band_step_mhz = (freq[15] - freq[0])/15/1e6
  let carry_step_low = 1e3
  let carry_step_high = -1e3
  let band = 2
  while band < 16
    let share = 2*band_step[band]/(band_step[band - 1] + band_step[band + 1])
    if share < carry_step_low
      let carry_step_low = share
    end
    if share > carry_step_high
      let carry_step_high = share
    end
    let band = 2*band
  end
  print band_step_mhz carry_step_low carry_step_high
else
  echo band_step_mhz = failed
  echo carry_step_low = failed
  echo carry_step_high = failed
end
.endc

.end
