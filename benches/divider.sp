divider ratio, fb pulse, power and top speed

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/divider.spice

.param vdd=1.8
.param period=1.4286n
.param edge=80p
.option method=trap klu
.csparam supply = {vdd}
.csparam edge_s = {edge}

* one divider per ratio, program bits and clock through 200 ohm
.subckt fixture supply drive fb bit0=0 bit1=0 bit2=0
vlevel0 level0 0 {bit0*vdd}
vlevel1 level1 0 {bit1*vdd}
vlevel2 level2 0 {bit2*vdd}
rn0 level0 n0 200
rn1 level1 n1 200
rn2 level2 n2 200
rclk drive clk 200
xdut supply 0 clk n0 n1 n2 fb divider
* pfd input 5 fF, counter clock pin 2 fF, wire 3 fF
cw_fb fb 0 10f
.ends

* n = 14 has its own supply and clock source for power and input charge
vsup vdd 0 {vdd}
vsup14 vdd14 0 {vdd}
vclk drive 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
vclk14 drive14 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})

xn08 vdd drive fb08 fixture bit0=0 bit1=0 bit2=0
xn09 vdd drive fb09 fixture bit0=1 bit1=0 bit2=0
xn10 vdd drive fb10 fixture bit0=0 bit1=1 bit2=0
xn11 vdd drive fb11 fixture bit0=1 bit1=1 bit2=0
xn12 vdd drive fb12 fixture bit0=0 bit1=0 bit2=1
xn13 vdd drive fb13 fixture bit0=1 bit1=0 bit2=1
xn14 vdd14 drive14 fb14 fixture bit0=0 bit1=1 bit2=1
xn15 vdd drive fb15 fixture bit0=1 bit1=1 bit2=1

.control
* signoff gives a deck its corner's supply but not the corner's name, so the ring's top is chosen
* by the supply. The tops are the ring bench's f_high_mhz of the ring with seven tuning units a leg
* (extracted ring, the faster temperature end), and they must be updated when the ring changes.
let supply_mv = floor(1000*supply + 0.5)
if supply_mv eq 1800
  set ring_top = 1094.5
end
if supply_mv eq 1710
  set ring_top = 850.8
end
if supply_mv eq 1890
  set ring_top = 1430.8
end
if $?ring_top eq 0
  echo Error: no ring top is known for a supply of $&supply_mv mV
  quit 1
end

set settle = 15
set cycles = 60
set step = 0

* 700 MHz, then 50 MHz for the floating nodes, then 1.25 times the ring's top at the corner
repeat 3
  if $step eq 0
    let f = 700
    let tmax = 1e-6/f/60
  else
    if $step eq 1
      let f = 50
      let tmax = 1e-6/f/40
    else
      let f = 1.25*$ring_top
      let tmax = 1e-6/f/50
    end
  end
  let p = 1e-6/f
  let tstop = 0.2e-9 + $cycles*p
  let width = p/2 - edge_s
  alter @vclk[pulse] = [ 0 $&supply 2e-10 $&edge_s $&edge_s $&width $&p ]
  alter @vclk14[pulse] = [ 0 $&supply 2e-10 $&edge_s $&edge_s $&width $&p ]
  tran $&tmax $&tstop 0 $&tmax

  * fb crossings after settling, interpolated
  let vh = v(vdd)[0]/2
  let t = time
  let m = length(t)
  let ta = t[0,m-2]
  let tb = t[1,m-1]
  let start = 0.2e-9 + $settle*p
  let right = 1
  let miscounts = 0
  foreach n 08 09 10 11 12 13 14 15
    let w = v(fb$n)
    let a = w[0,m-2]
    let b = w[1,m-1]
    let up = (a lt vh)*(b ge vh)*(ta ge start)
    let tu = ta + up*(vh-a)*(tb-ta)/(b-a+1-up)
    let count = mean(up)*length(up)
    let first = vecmin(tu*up + (1-up))
    let last = vecmax(tu*up)
    let periods = count - 1
    if periods lt 1
      let periods = 1
    end
    let ratio = (count ge 2)*(last-first)/(p*periods)
    if abs(ratio-$n) gt 0.05
      let right = 0
      let miscounts = miscounts + 1
    end
    if $step eq 0
      let down = (a ge vh)*(b lt vh)*(ta gt first)
      let td = ta + down*(a-vh)*(tb-ta)/(a-b+1-down)
      let high_time = vecmin(td*down + (1-down)) - first
      set ratio_$n = "$&ratio"
      set high_$n = "$&high_time"
      set first_$n = "$&first"
      set last_$n = "$&last"
    end
  end

  if $step eq 1
    set miscounts = "$&miscounts"
  end
  * power over whole fb periods, input charge over one rising half cycle
  if $step eq 0
    meas tran i14 avg i(vsup14) from=$first_14 to=$last_14
    let q_from = 0.2e-9 + 50*p
    let q_to = q_from + p/2
    meas tran q14 integ i(vclk14) from=$&q_from to=$&q_to
    let power = -i14*v(vdd)[0]
    let cin = -q14/v(vdd)[0]
    set power = "$&power"
    set cin = "$&cin"
  end
  if $step eq 2
    set top_miscounts = "$&miscounts"
    set top_f = "$&f"
  end
  echo transient $step at $&f MHz, all ratios right: $&right
  destroy
  let next = $step + 1
  set step = "$&next"
end

let ratio_n08 = $ratio_08
let ratio_n09 = $ratio_09
let ratio_n10 = $ratio_10
let ratio_n11 = $ratio_11
let ratio_n12 = $ratio_12
let ratio_n13 = $ratio_13
let ratio_n14 = $ratio_14
let ratio_n15 = $ratio_15
let highs = vector(8)
let highs[0] = $high_08
let highs[1] = $high_09
let highs[2] = $high_10
let highs[3] = $high_11
let highs[4] = $high_12
let highs[5] = $high_13
let highs[6] = $high_14
let highs[7] = $high_15
let fb_high_ns = 1e9*vecmin(highs)
let power_mw = 1e3*$power
let cin_ff = 1e15*$cin
let miscounts_50mhz = $miscounts
let top_mhz = $top_f
let top_miscounts = $top_miscounts
print ratio_n08 ratio_n09 ratio_n10 ratio_n11 ratio_n12 ratio_n13 ratio_n14 ratio_n15
print fb_high_ns power_mw cin_ff miscounts_50mhz top_mhz top_miscounts
.endc

.end
