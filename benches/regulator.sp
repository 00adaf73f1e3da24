regulator bench, start, band step, release, load step, vtune response, noise and DAC span
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/regulator.spice
.include ../ip/ring_regulated.spice

.param vdd=1.8
.option method=trap
.csparam supply = {vdd}

* supplies, the regulator's own so that its power excludes the ring and the bias cell
vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}
vddring vddring 0 {vdd}

* bias cell, its other outputs into the diodes that take them in the chip
vpd pd_drive 0 0
rpd pd_drive pd 200
xbias vddbias 0 pd ibias_cp ibias ibias_amp bias
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibias ibias 0 10f

* controls through 200 ohm with 100 ps edges
* en rises at 50 ns with hold high, which also starts the ring as a load step, the band steps
* from 7 to 8 at 2.2 us and hold falls at 2.6 us
ven en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_drive en 200
vring_en ring_en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
rring_en ring_en_drive ring_en 200
vhold hold_drive 0 pwl(0 {vdd} 2.6u {vdd} 2.6001u 0)
rhold hold_drive hold 200
vband0 band0_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.2001u 0)
vband1 band1_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.2001u 0)
vband2 band2_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.2001u 0)
vband3 band3_drive 0 pwl(0 0 2.2u 0 2.2001u {vdd})
rband0 band0_drive band0 200
rband1 band1_drive band1 200
rband2 band2_drive band2 200
rband3 band3_drive band3 200

* vtune through the loop filter's R1, with its ac input for the response
vtune vtune_drive 0 dc {vdd/2} ac 1
rtune vtune_drive vtune 16k

* ring as the load, through a 0 V source that reads its current
xregulator vdd 0 en hold ibias band0 band1 band2 band3 vtune vreg regulator
vsense vreg vring 0
xring vring vddring 0 ring_en osc ring_regulated
* osc into the clock buffer's and divider's inputs
cw_osc osc 0 30f

* stand-in for the running ring in .ac and .noise, where the stopped ring draws nothing. Its
* conductance and current are set from the transient below.
rring_ac vreg ring_ac_ref 1e12
vring_ac ring_ac_ref 0 0

.control
* results of later analyses, kept in the const plot
let vreg_low = 0
let vreg_high = 0
let off_current_na = 0
let off_vreg_mv = 0
let span_mv = 0
let headroom_mv = 0
let half = supply/2
let tstep = 45e-12

* start, band step, release and load step
tran $&tstep 2.9u 0 $&tstep
meas tran vreg_start avg v(vreg) from=2u to=2.2u
let band = 0
let settle_limit = 0.01*vreg_start
let late = time*(time gt 50n)*(time lt 2.2u)*(abs(v(vreg) - vreg_start) gt settle_limit)
let settle_us = (vecmax(late) - 50e-9)*1e6

* vreg has settled only if it regulates, so it must follow the band step from 7 to 8 by at least
* half of the tap's own step. An output stuck at a rail settles at once and fails here.
meas tran dac7 avg v(xregulator.dac) from=2u to=2.2u
meas tran dac8 avg v(xregulator.dac) from=2.4u to=2.6u
meas tran vreg8 avg v(vreg) from=2.4u to=2.6u
let band_step_gain = (vreg8 - vreg_start)/(dac8 - dac7)
print band_step_gain
if band_step_gain > 0.5
  print settle_us
else
  echo settle_us = failed
end

* ring frequency and current at bands 7 and 8, hold high
meas tran f7_first when v(osc)=$&half rise=1 from=2u
meas tran f7_last when v(osc)=$&half rise=101 from=2u
meas tran f8_first when v(osc)=$&half rise=1 from=2.4u
meas tran f8_last when v(osc)=$&half rise=101 from=2.4u
let f7 = 100/(f7_last - f7_first)
let f8 = 100/(f8_last - f8_first)
meas tran i7 avg i(vsense) from=2u to=2.2u
meas tran vreg_band8 avg v(vreg) from=2.4u to=2.6u
meas tran i8 avg i(vsense) from=2.4u to=2.6u
let s_ghz_v = (f8 - f7)/(vreg_band8 - vreg_start)/1e9
let count_mv = 1e3*f8/64/(s_ghz_v*1e9)
print s_ghz_v count_mv

* band step residual after four reference cycles
meas tran vreg_80ns find v(vreg) at=2.28u
let band_residual_mv = 1e3*abs(vreg_80ns - vreg_band8)
let band_residual_counts = band_residual_mv/count_mv
meas tran band_high max v(vreg) from=2.2u to=2.6u
let band_overshoot_mv = 1e3*(band_high - vreg_band8)
print band_residual_mv band_residual_counts band_overshoot_mv

* release when hold falls
meas tran vreg_released avg v(vreg) from=2.8u to=2.9u
meas tran release_high max v(vreg) from=2.6u to=2.9u
meas tran release_low min v(vreg) from=2.6u to=2.9u
let release_step_mv = 1e3*(vreg_released - vreg_band8)
let release_peak_mv = 1e3*max(abs(release_high - vreg_band8), abs(release_low - vreg_band8))
* the follower's offset, which the filter then removes over its own time constant
meas tran set_held avg v(xregulator.set) from=2.4u to=2.6u
meas tran dac_held avg v(xregulator.dac) from=2.4u to=2.6u
let release_offset_mv = 1e3*(dac_held - set_held)
print release_step_mv release_peak_mv release_offset_mv

* power at vdd with the ring running, hold low
meas tran idd avg i(vdd) from=2.8u to=2.9u
meas tran iring avg i(vsense) from=2.8u to=2.9u
let power_mw = -1e3*supply*(idd + iring)
let ring_ua = 1e6*iring
print power_mw ring_ua

* ring stand-in for the small-signal runs, from the two bands' current and voltage
let ring_g = (i8 - i7)/(vreg_band8 - vreg_start)
let ring_r = 1/ring_g
let ring_ref = vreg_released - iring/ring_g
alter rring_ac $&ring_r
alter vring_ac dc = $&ring_ref
alter vring_en pwl = [ 0 0 1 0 ]
alter vhold pwl = [ 0 0 1 0 ]
alter ven pwl = [ 0 $&supply 1 $&supply ]
alter vband0 pwl = [ 0 0 1 0 ]
alter vband1 pwl = [ 0 0 1 0 ]
alter vband2 pwl = [ 0 0 1 0 ]
alter vband3 pwl = [ 0 $&supply 1 $&supply ]

* vtune to vreg at 3.5 MHz against 10 kHz
ac dec 20 10k 100meg
let gain = v(vreg)/v(vtune)
meas ac gain_low find vdb(vreg) at=10k
meas ac gain_3m5 find vdb(vreg) at=3.5meg
meas ac phase_low find vp(vreg) at=10k
meas ac phase_3m5 find vp(vreg) at=3.5meg
let fine_gain = 10^(gain_low/20)
let flat_db = gain_3m5 - gain_low
let flat_deg = (phase_3m5 - phase_low)*180/pi
print fine_gain flat_db flat_deg

* output noise
noise v(vreg) vtune dec 10 100k 10meg
setplot noise1
* ten points a decade from 100 kHz, so 1 MHz and 10 MHz are points 10 and 20
let noise_100k_nv = 1e9*onoise_spectrum[0]
let noise_1m_nv = 1e9*onoise_spectrum[10]
let noise_10m_nv = 1e9*onoise_spectrum[20]
print noise_100k_nv noise_1m_nv noise_10m_nv

* DAC span, code 0 at the bottom of the tuning window and code 15 at its top
alter vband3 pwl = [ 0 0 1 0 ]
alter vtune dc = 0.5
op
let vreg_low = v(vreg)
alter vband0 pwl = [ 0 $&supply 1 $&supply ]
alter vband1 pwl = [ 0 $&supply 1 $&supply ]
alter vband2 pwl = [ 0 $&supply 1 $&supply ]
alter vband3 pwl = [ 0 $&supply 1 $&supply ]
let top = supply - 0.5
alter vtune dc = $&top
op
let vreg_high = v(vreg)
let span_mv = 1e3*(vreg_high - vreg_low)
let headroom_mv = 1e3*(supply - vreg_high)
print vreg_low vreg_high span_mv headroom_mv

* off, en low, without the stand-in
alter rring_ac 1e12
alter ven pwl = [ 0 0 1 0 ]
op
let off_current_na = -1e9*i(vdd)
let off_vreg_mv = 1e3*v(vreg)
print off_current_na off_vreg_mv
.endc

.end
