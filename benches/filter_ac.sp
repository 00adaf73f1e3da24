loop filter transimpedance against the ideal network

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/loop_filter.spice
.param vdd=1.8

* supply and hold low
vdd vdd 0 {vdd}
vhold hold_drive 0 0
rhold hold_drive hold 200
vhold_b hold_b_drive 0 {vdd}
rhold_b hold_b_drive hold_b 200

* filter with the ring input on vtune
xdut vdd 0 hold hold_b vctrl vtune loop_filter
cw_ring_input vtune 0 0.1p
iac 0 vctrl dc 0 ac 1

* the inductor holds vctrl at vdd/2 for the operating point and is open
* above 1 kHz, so it leaves the transimpedance alone.
vhalf half 0 {vdd/2}
lfeed half vctrl 1e6

* each device alone
vr1 r1_end 0 1
xr1 r1_end 0 0 loop_filter_r1
vr3 r3_end 0 1
xr3 r3_end 0 0 loop_filter_r3
vc1 c1_end 0 dc 0 ac 1
xc1 c1_end 0 loop_filter_c1
vc2 c2_end 0 dc 0 ac 1
xc2 c2_end 0 loop_filter_c2
vc3 c3_end 0 dc 0 ac 1
xc3 c3_end 0 loop_filter_c3

.control
op
let r1_value = -1/i(vr1)
let r3_value = -1/i(vr3)
set r1_string = "$&r1_value"
set r3_string = "$&r3_value"

ac dec 20 10k 100meg
let w = 2*pi*real(frequency)
let r1 = $r1_string
let r3 = $r3_string
let c1 = mag(i(vc1))[0]/w[0]
let c2 = mag(i(vc2))[0]/w[0]
let c3 = mag(i(vc3))[0]/w[0]
let cl = c3 + 0.1e-12

* ideal network from the simulated values
let s = j(w)
let y = s*c2 + 1/(r1 + 1/(s*c1)) + 1/(r3 + 1/(s*cl))
let z_ctrl = 1/y
let z_tune = z_ctrl/(1 + s*r3*cl)

let ratio_ctrl = v(vctrl)/z_ctrl
let ratio_tune = v(vtune)/z_tune
let error_ctrl = vecmax(abs(mag(ratio_ctrl) - 1))
let error_tune = vecmax(abs(mag(ratio_tune) - 1))
let phase_ctrl = vecmax(abs(ph(ratio_ctrl)))
let phase_tune = vecmax(abs(ph(ratio_tune)))

* worst of the two, as (a + b + |a - b|)/2
let z_error_pct = 50*(error_ctrl + error_tune + abs(error_ctrl - error_tune))
let phase_error_deg = 90/pi*(phase_ctrl + phase_tune + abs(phase_ctrl - phase_tune))
let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r3_kohm = r3/1e3
let c3_pf = c3*1e12
print z_error_pct phase_error_deg
print r1_kohm c1_pf c2_pf r3_kohm c3_pf
.endc

.end
