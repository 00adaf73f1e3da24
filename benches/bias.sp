bias start-up, output currents and power-down

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.param vdd=1.8
* gear, because trap leaves a slowly decaying error in the mosfet charge currents
* after the start-up surge, which reads as a 2% tail lasting microseconds
.option method=gear

* pd falls at t = 0
vpd pd_drive 0 pulse({vdd} 0 0 100p 100p 1 2)
rpd pd_drive pd 200

* running bias, each output into a diode-connected load
vdd_on vdd_on 0 {vdd}
xon vdd_on 0 pd cp vco amp bias
vsense_cp cp cp_load 0
xload_cp cp_load cp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_cp cp 0 20f
vsense_vco vco vco_load 0
xload_vco vco_load vco_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vco vco 0 20f
vsense_amp amp amp_load 0
xload_amp amp_load amp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_amp amp 0 20f

* ibias_amp left open
vdd_open vdd_open 0 {vdd}
xopen vdd_open 0 pd open_cp open_vco open_amp bias
vsense_open open_cp open_cp_load 0
xload_open open_cp_load open_cp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_open_vco open_vco open_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pd held high
vpd_off pd_off_drive 0 {vdd}
rpd_off pd_off_drive pd_off 200
vdd_off vdd_off 0 {vdd}
xoff vdd_off 0 pd_off off_cp off_vco off_amp bias
xload_off_cp off_cp off_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_off_vco off_vco off_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_off_amp off_amp off_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 1n 4u
let last = length(time) - 1
let final_cp = i(vsense_cp)[last]
let final_vco = i(vsense_vco)[last]
let final_amp = i(vsense_amp)[last]

* last sample more than 2% away, worst of three
let late = time*(abs(i(vsense_cp)/final_cp - 1) gt 0.02)
let next = time*(abs(i(vsense_vco)/final_vco - 1) gt 0.02)
let late = (late + next + abs(late - next))/2
let next = time*(abs(i(vsense_amp)/final_amp - 1) gt 0.02)
let late = (late + next + abs(late - next))/2
let start_us = 1e6*vecmax(late)

let power_mw = -1e3*v(vdd_on)[last]*i(vdd_on)[last]
let open_amp_shift_pct = 100*(i(vsense_open)[last]/final_cp - 1)
let off_current_na = -1e9*i(vdd_off)[last]
print start_us
let ibias_ua = 1e6*final_cp
print ibias_ua
let ibias_ua = 1e6*final_vco
print ibias_ua
let ibias_ua = 1e6*final_amp
print ibias_ua
print power_mw open_amp_shift_pct off_current_na
.endc

.end
