ring bench, band plan of ring_vco loaded by clock_buffer and divider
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
* every vector below lives in the const plot, so the transient plots do not hide it
let half = supply/2
let window = vector(2)
let window[0] = 0.5
let window[1] = supply - 0.5
let flo = vector(16)
let fhi = vector(16)
let fguess = 50e6
let fnow = 0
let vnow = 0
let tries = 0
let edge = 0
let band_index = 0
let next = 0
let overlap_pct = 0
let best = 0
let best_error = 1e12
let centre = 0
let error = 0
let vt700 = 0

* each run lasts 12 cycles of a lower bound on the frequency (the band below, or the low edge
* of the same band), with 50 steps a cycle, and is repeated with a finer step when the ring
* turns out faster than the bound
while band_index < 16
  let edge = 0
  while edge < 2
    let vnow = window[edge]
    alterparam band = $&band_index
    alterparam vt = $&vnow
    let tries = 0
    while tries < 3
      reset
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
      let flo[band_index] = fnow
    else
      let fhi[band_index] = fnow
    end
    let fguess = flo[band_index]
    let edge = edge + 1
  end
  let band_index = band_index + 1
end

* figures
let f_b00_lo_mhz = flo[0]/1e6
let f_b00_hi_mhz = fhi[0]/1e6
let f_b01_lo_mhz = flo[1]/1e6
let f_b01_hi_mhz = fhi[1]/1e6
let f_b02_lo_mhz = flo[2]/1e6
let f_b02_hi_mhz = fhi[2]/1e6
let f_b03_lo_mhz = flo[3]/1e6
let f_b03_hi_mhz = fhi[3]/1e6
let f_b04_lo_mhz = flo[4]/1e6
let f_b04_hi_mhz = fhi[4]/1e6
let f_b05_lo_mhz = flo[5]/1e6
let f_b05_hi_mhz = fhi[5]/1e6
let f_b06_lo_mhz = flo[6]/1e6
let f_b06_hi_mhz = fhi[6]/1e6
let f_b07_lo_mhz = flo[7]/1e6
let f_b07_hi_mhz = fhi[7]/1e6
let f_b08_lo_mhz = flo[8]/1e6
let f_b08_hi_mhz = fhi[8]/1e6
let f_b09_lo_mhz = flo[9]/1e6
let f_b09_hi_mhz = fhi[9]/1e6
let f_b10_lo_mhz = flo[10]/1e6
let f_b10_hi_mhz = fhi[10]/1e6
let f_b11_lo_mhz = flo[11]/1e6
let f_b11_hi_mhz = fhi[11]/1e6
let f_b12_lo_mhz = flo[12]/1e6
let f_b12_hi_mhz = fhi[12]/1e6
let f_b13_lo_mhz = flo[13]/1e6
let f_b13_hi_mhz = fhi[13]/1e6
let f_b14_lo_mhz = flo[14]/1e6
let f_b14_hi_mhz = fhi[14]/1e6
let f_b15_lo_mhz = flo[15]/1e6
let f_b15_hi_mhz = fhi[15]/1e6
print f_b00_lo_mhz f_b00_hi_mhz
print f_b01_lo_mhz f_b01_hi_mhz
print f_b02_lo_mhz f_b02_hi_mhz
print f_b03_lo_mhz f_b03_hi_mhz
print f_b04_lo_mhz f_b04_hi_mhz
print f_b05_lo_mhz f_b05_hi_mhz
print f_b06_lo_mhz f_b06_hi_mhz
print f_b07_lo_mhz f_b07_hi_mhz
print f_b08_lo_mhz f_b08_hi_mhz
print f_b09_lo_mhz f_b09_hi_mhz
print f_b10_lo_mhz f_b10_hi_mhz
print f_b11_lo_mhz f_b11_hi_mhz
print f_b12_lo_mhz f_b12_hi_mhz
print f_b13_lo_mhz f_b13_hi_mhz
print f_b14_lo_mhz f_b14_hi_mhz
print f_b15_lo_mhz f_b15_hi_mhz
let f_low_mhz = flo[0]/1e6
let f_high_mhz = fhi[15]/1e6
print f_low_mhz f_high_mhz
let band_index = 0
while band_index < 15
  let next = band_index + 1
  let overlap_pct = 100*(fhi[band_index] - flo[next])/(fhi[band_index] - flo[band_index])
  echo overlap_pct = $&overlap_pct
  let band_index = band_index + 1
end

* power at 700 MHz, in the band whose window centre is closest, at the vtune interpolated
* between the window edges
let band_index = 0
while band_index < 16
  let centre = (flo[band_index] + fhi[band_index])/2
  let error = abs(centre - 700e6)
  if error < best_error
    let best = band_index
    let best_error = error
  end
  let band_index = band_index + 1
end
let vt700 = window[0] + (700e6 - flo[best])*(window[1] - window[0])/(fhi[best] - flo[best])
alterparam band = $&best
alterparam vt = $&vt700
reset
let fguess = 700e6
let period = 1/fguess
let tstop = 12*period
let tmax = period/50
tran $&tmax $&tstop 0 $&tmax
meas tran tfirst when v(osc)=$&half rise=3
meas tran tlast when v(osc)=$&half rise=7
meas tran iring avg i(vddring) from=tfirst to=tlast
let f_700_mhz = 4/(tlast - tfirst)/1e6
let power_mw = -iring*supply*1e3
let band_700 = best
let vtune_700 = vt700
print band_700 vtune_700 f_700_mhz power_mw
.endc

.end
