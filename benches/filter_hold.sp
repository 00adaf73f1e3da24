loop filter precharge and switch leakage

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/loop_filter.spice
.param vdd=1.8
* gear, because trap leaves a slowly decaying error in the mosfet charge currents
* after the switching surge, which reads 3% high in hold_current_ua
.option method=gear

* hold rises at t = 0
vhold hold_drive 0 pulse(0 {vdd} 0 100p 100p 1 2)
rhold hold_drive hold 200
vhold_b hold_b_drive 0 pulse({vdd} 0 0 100p 100p 1 2)
rhold_b hold_b_drive hold_b 200

* precharge from 0 V
vdd_low vdd_low 0 {vdd}
xlow vdd_low 0 hold hold_b vctrl_low vtune_low loop_filter
cw_ring_low vtune_low 0 0.1p
.ic v(vctrl_low)=0 v(vtune_low)=0 v(xlow.c1_top)=0

* precharge from vdd
vdd_high vdd_high 0 {vdd}
xhigh vdd_high 0 hold hold_b vctrl_high vtune_high loop_filter
cw_ring_high vtune_high 0 0.1p
.ic v(vctrl_high)={vdd} v(vtune_high)={vdd} v(xhigh.c1_top)={vdd}

* switches off, vctrl held at vdd/2
vhold_off hold_off_drive 0 0
rhold_off hold_off_drive hold_off 200
vhold_b_off hold_b_off_drive 0 {vdd}
rhold_b_off hold_b_off_drive hold_b_off 200
vdd_off vdd_off 0 {vdd}
xoff vdd_off 0 hold_off hold_b_off vctrl_off vtune_off loop_filter
cw_ring_off vtune_off 0 0.1p
vctrl_off vctrl_off 0 {vdd/2}

.control
op
let leak_value = i(vctrl_off)*1e12
let idle_value = -i(vdd_off)*1e9
set leak_string = "$&leak_value"
set idle_string = "$&idle_value"

tran 2n 6u
let last = length(time) - 1
let final_low = v(xlow.c1_top)[last]
let final_high = v(xhigh.c1_top)[last]

* worst error of six nodes, pairwise as (a + b + |a - b|)/2
let worst = abs(v(vctrl_low) - final_low)
let next = abs(v(vtune_low) - final_low)
let worst = (worst + next + abs(worst - next))/2
let next = abs(v(xlow.c1_top) - final_low)
let worst = (worst + next + abs(worst - next))/2
let next = abs(v(vctrl_high) - final_high)
let worst = (worst + next + abs(worst - next))/2
let next = abs(v(vtune_high) - final_high)
let worst = (worst + next + abs(worst - next))/2
let next = abs(v(xhigh.c1_top) - final_high)
let worst = (worst + next + abs(worst - next))/2

* last sample outside 10 mV
let settle_us = 1e6*vecmax(time*(worst gt 0.01))
let hold_current_ua = -1e6*i(vdd_low)[last]
let divider_v = final_low
let leak_pa = $leak_string
let idle_current_na = $idle_string
print settle_us hold_current_ua divider_v
print leak_pa idle_current_na
.endc

.end
