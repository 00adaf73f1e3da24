pfd and charge pump held, vctrl drift during precharge

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bias.spice
.include ../ip/pfd.spice
.include ../ip/charge_pump.spice
.include ../ip/loop_filter.spice
.param vdd=1.8
* gear and a tight vntol, because the drift is read as a difference of
* microvolts on a 0.9 V node
.option method=gear vntol=1e-8 noinit klu

vdd_bench vdd_bench 0 {vdd}

* 50 MHz reference through 200 ohm, and fb at 45 MHz from a cmos gate
vref ref_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_drive ref 200
vfb fb_drive 0 pulse({vdd} 0 7n 100p 100p 11.011n 22.222n)
xfb_p fb fb_drive vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n fb fb_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold high and en low for the whole run
vhold hold_drive 0 {vdd}
rhold hold_drive hold 200
vhold_b hold_b_drive 0 0
rhold_b hold_b_drive hold_b 200

* icp = 14
vicp0 icp0_drive 0 0
ricp0 icp0_drive icp0 200
vicp1 icp1_drive 0 {vdd}
ricp1 icp1_drive icp1 200
vicp2 icp2_drive 0 {vdd}
ricp2 icp2_drive icp2 200
vicp3 icp3_drive 0 {vdd}
ricp3 icp3_drive icp3 200

* precharge as in the loop, the filter's divider holds vctrl near vdd/2
vdd_pfd vdd_pfd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vpd pd_drive 0 0
rpd pd_drive pd 200
* the bias cell, its other outputs into the diodes that take them in the chip
xbias vdd_bench 0 pd ibias bias_vco bias_amp bias
xvco_diode bias_vco bias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode bias_amp bias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd vdd_pfd 0 ref fb hold up up_b down down_b pfd
xpump vdd_pump 0 up up_b down down_b ibias icp0 icp1 icp2 icp3 hold_b vctrl charge_pump
xfilter vdd_bench 0 hold hold_b vctrl vtune loop_filter
cw_up up 0 3f
cw_up_b up_b 0 3f
cw_down down 0 3f
cw_down_b down_b 0 3f
cw_ibias ibias 0 10f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f
cring vtune 0 0.1p

* pump parked with the pfd left running, so that up and down toggle at the
* 5 MHz beat of the two inputs
vrun_low run_low_drive 0 0
rrun_low run_low_drive run_low 200
vdd_free vdd_free 0 {vdd}
* the bias cell, its other outputs into the diodes that take them in the chip
xbias_free vdd_bench 0 pd ibias_free bias_vco_free bias_amp_free bias
xvco_diode_free bias_vco_free bias_vco_free 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_diode_free bias_amp_free bias_amp_free 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_free vdd_free 0 ref fb run_low free_up free_up_b free_down free_down_b pfd
xpump_free vdd_free 0 free_up free_up_b free_down free_down_b ibias_free icp0 icp1 icp2 icp3 hold_b free_vctrl charge_pump
xfilter_free vdd_bench 0 hold hold_b free_vctrl free_vtune loop_filter
cw_free_up free_up 0 3f
cw_free_up_b free_up_b 0 3f
cw_free_down free_down 0 3f
cw_free_down_b free_down_b 0 3f
cw_free_ibias ibias_free 0 10f
cw_free_vctrl free_vctrl 0 10f
cw_free_vtune free_vtune 0 10f
cring_free free_vtune 0 0.1p

.control
tran 100p 2u
let last = length(time) - 1
let hold_drift_mv = 1000*abs(v(vctrl)[last] - v(vctrl)[0])
let parked_drift_mv = 1000*abs(v(free_vctrl)[last] - v(free_vctrl)[0])
meas tran pump_current avg i(vdd_pump) from=0 to=2u
let pump_supply_ua = -1e6*pump_current
print hold_drift_mv parked_drift_mv pump_supply_ua
.endc

.end
