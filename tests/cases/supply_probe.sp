supply and clock probe for the measurement tests
vdd vdd 0 1.8
rload vdd ref 10k
vref ref 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
vfb fb 0 pulse(0 1.8 1.2n 100p 100p 4.9n 10n)
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1n 21.5n 0 1n
wrdata supply_probe.txt v(ref) v(fb) i(vdd)
.endc
.end
