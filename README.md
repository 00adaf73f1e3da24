# lulring

lulring is a clock-multiplier IP for a many-core inference accelerator. It is an integer-N
charge-pump PLL on SKY130 that multiplies a 50 MHz reference by N = 8 to 14 and drives 400 to
700 MHz into the chip's clock spine (200 fF), from 1.8 V ±5% and −40 to 125 °C. Every analog block
is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. A SystemVerilog controller powers the loop up, chooses the ring's band by counting the
divided clock, and sets the pump code from the band step it measures, so that the loop bandwidth
holds over process, temperature and N.

The IP comes in two variants that differ only in the ring. The bare variant (ip/pll_core.spice)
runs a five-stage current-starved ring, ring_vco, from vdd, with a 4-bit band code on its legs.
The supply-regulated variant (ip/pll_core_regulated.spice) runs a plain five-stage inverter ring,
ring_regulated, on a rail vreg set by its own regulator: the band code picks one of 16 taps of a
resistor string and vtune adds a small fine part, so that the accelerator's supply noise reaches
the clock only through the regulator. ring_vco_regulated has ring_vco's ports, and the controller
is the same but for its pump-code scale (ICP_SCALE), a parameter set for each variant. The
regulated ring's gain is about a third of ring_vco's, so pll_core_regulated also gives the charge
pump's reference fewer fingers (reference_fingers), for cells of 6.9 µA in place of 2.17 µA at tt.

```
                         bias, ibias_cp                        bias, ibias_vco
                               │                                     │
ref_clk ─► pfd ─up/down─► charge_pump ─vctrl─► loop_filter ─vtune─► ring ─osc─┬─► clock_buffer ─► clk_out
            ▲                                                                 │
            └ fb_clk ◄── divider (N = 8 + n[2:0]) ◄───────────────────────────┘
                │
                └──► lulring_control (ref_clk domain): pd, vco_en, hold, band[3:0], icp[3:0], n[2:0], lock

ring, bare variant (ring_vco):
  vtune, band[3:0], ibias_vco ─► five current-starved stages on vdd ─► osc

ring, regulated variant (ring_vco_regulated):
  band[3:0] ─► 16-tap string on the regulator's own reference ─► set ──┐
  vtune ─────► fine pair ──────────────────────────────────────────────┴─► amplifier, PMOS pass, 29 pF
                                                                           │ vreg
                                 osc ◄─ restorer (full vdd swing) ◄─ ring_regulated (five inverters on vreg)
```

The blocks are in ip/, one file each, and ip/pll_core.spice and ip/pll_core_regulated.spice
connect them. The controller is rtl/lulring_control.sv, its testbench is in tb/, and model/ holds
the real-number model, the linear loop, the controller's pump-code rule and the jitter estimates.
benches/ holds the ngspice decks and the Python that runs the loop and model benches
(`python3 -m benches.loop`, `python3 -m benches.model`, each with `--variant regulated` for the
regulated variant), the block fits and the measurements. doc/datasheet.rst describes the design,
doc/design_review.rst the reviews of the plan and doc/notes/ each design failure met on the way,
with its cause and fix.

## Results

The ring is drawn in Magic (layout/ring_vco.tcl), and every bench of signoff/lulring.toml
simulates its extracted netlist (layout/extract.tcl: Magic's extraction, capacitance only, with
the parallel units of each leg merged), with the other blocks as their schematics. The ring was
re-centred for its drawn wiring (doc/notes/ring_drawn_wiring.rst).

The drawn ring's own figures come from `signoff run signoff/ring_vco.toml` in the run of
`bash .ci/run` described below, which ended SIGNOFF PASS:

| Figure | Limit | Result | Source | Run |
|---|---|---|---|---|
| DRC, kit's KLayout deck and Magic | 0 errors | 0 | layout | ring_vco drc |
| LVS | match | match | layout | ring_vco lvs |
| highest band at vtune = vdd − 0.5 V, tt, ss, ff at −40 and 125 °C | ≥ 700 MHz | 828.2 (ss, −40 °C) to 1431.3 | extracted ring | ring_vco ring_alone |
| area | | 47,925 µm² | layout | ring_vco area_um2 |
| planted fault band_mirror_contact | caught by lvs | caught | layout | ring_vco faults |

The rest come from one run of `bash .ci/run` on a clean clone of revision 19e2b13, with an empty
HOME, on the 8-core machine of this workplace, whose `signoff run signoff/lulring.toml` runs each
bench at tt, ss and ff. The flow rows are the controller's, placed and routed by the stock
OpenROAD flow scripts (flow/run.sh).
Source names what was simulated: the extracted ring with the other blocks as schematics (SPICE
netlists with junction areas and estimated wire loads), the schematic alone where the bench holds
no ring, or the real-number model fitted to those at the same corner. Jitter is an estimate from
simulated device noise, because ngspice's devices are silent in transient; the noise of the ring's
devices is read on its schematic, whose devices keep their names, and the gain on the extracted
ring. Rows marked ±T run at −40 and 125 °C at every corner, in place of the corner's own
temperature, and give the range over both. The Bench column names the bench; one bench alone runs
as `signoff sim signoff/lulring.toml BENCH --corner C` (with `--at temp=T` for the ±T rows).

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| lowest band at vtune = 0.5 V, ±T | ≤ 400 MHz | 158.3 to 221.6 | 170.9 to 221.7 | 175.1 to 185.0 | extracted ring | ring |
| highest band at vtune = vdd − 0.5 V, ±T | ≥ 700 MHz | 1080.0 to 1094.5 | 827.4 to 850.8 | 1351.0 to 1430.8 | extracted ring | ring |
| worst overlap of adjacent bands, ±T | ≥ 20% | 79.9 | 75.6 | 80.1 | extracted ring | ring |
| 700 MHz inside the window of the band chosen at the other temperature extreme | ≥ 0% | 17.15 | | | extracted ring | ring_drift |
| N × 50 MHz inside the window of the band held from calibration, N = 8 to 14, after the die moves between −40, 25 and 125 °C at the corner's supply | ≥ 0% | 16.30 | 6.03 | 25.22 | extracted ring | band_hold |
| the same, after the supply moves from 1.8 V to 1.71 or 1.89 V at −40, 25 and 125 °C | ≥ 0% | 7.44 | 2.74 | 16.25 | extracted ring | band_hold |
| ring frequency at the search's first count against the settled ring | ±1% | −0.075 | −0.079 | −0.074 | extracted ring | ring_start |
| smallest band step at a major carry of the code, against its neighbours' mean, vdd/2 | ≥ 0.5 | 0.973 | 0.944 | 0.973 | extracted ring | band_steps |
| largest band step at a major carry, same | ≤ 1.5 | 1.010 | 1.031 | 1.006 | extracted ring | band_steps |
| duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples | 45 to 55% | 47.0 to 49.4 | 47.5 to 50.0 | 46.4 to 49.4 | extracted ring | duty |
| dividers N = 8 to 15 that miscount at 1.25 times the ring's top at the corner | 0 | 0 (1368.1 MHz) | 0 (1063.5 MHz) | 0 (1788.5 MHz) | schematic | divider |
| dividers that miscount at 50 MHz | 0 | 0 | 0 | 0 | schematic | divider |
| pump current per code unit at codes 5, 8 and 14 against code 15 | ≤ 1% | 0.017 | 0.032 | 0.017 | schematic | pfdcp_dc |
| static phase error, 10 mismatch samples, five window points | ±150 ps | −14.2 to 96.5 | −33.7 to 98.0 | −12.7 to 98.4 | schematic | pfdcp |
| lock time from reset, band search included, N = 8 to 14, ±T | ≤ 25 µs | 21.86 to 22.50 | 21.86 to 22.50 | 21.86 to 22.50 | model fitted at the corner | model |
| unity-gain frequency, N = 8 to 14, band step as measured, a count high and a count low, ±T | 1.2 to 3.5 MHz | 1.62 to 2.69 | 1.43 to 2.20 | 1.83 to 3.12 | model | model |
| phase margin, same readings, ±T | ≥ 55° | 62.0 to 67.1 | 64.1 to 68.4 | 60.7 to 65.4 | model | model |
| random jitter at 700 MHz, 10 kHz to 25 MHz, ±T | ≤ 15 ps (12 ps stretch) | 7.71 to 9.06 | 5.91 to 6.62 | 10.49 to 11.29 | model, estimated from simulated device noise | model |
| phase error over the 20 held reference cycles | ≤ 150 ps | 2.6 | 3.6 | 19.8 | extracted ring | loop |
| of which the linear loop's start tail | | 4.9 | 4.9 | 4.7 | model fitted in the loop run | loop |
| phase error at the start of the run | ≥ 1000 ps | 1503 | 1484 | 1517 | extracted ring | loop |
| reference spur at 700 MHz | ≤ −35 dBc | −67.8 (floor) | −67.8 (floor) | −67.8 (floor) | extracted ring | loop |
| power of all blocks at 700 MHz | ≤ 9 mW at tt (6 mW stretch) | 3.03 | 2.72 | 3.41 | extracted ring | loop |
| model against transistors over the start from a 1.5 ns error | ≤ 20% | 5.3 | 9.6 | 8.6 | model and extracted ring | loop |
| transistor loop's unity-gain frequency, gain fitted to a 0.25 ns reference step | 1.2 to 3.5 MHz | 2.20 | 1.98 | 2.09 | linear loop fitted to the extracted ring's loop | loop |
| linear loop's own unity-gain frequency at the preset, and the fitted gain factor | | 1.87, 1.18 | 1.79, 1.11 | 1.83, 1.15 | model fitted in the loop run | loop |
| band, band step in 256-cycle counts and pump code of the loop run |  | 6, 26, 8 | 11, 16, 13 | 3, 40, 5 |  | loop |
| settling cycles chosen from the linear loop, and cycles after the 0.25 ns step |  | 105, 22 | 134, 20 | 82, 26 |  | loop |
| ngspice time of the closed loop, and the bench's wall time | 66 min time-out | 1038 s, 1374 s | 1076 s, 1422 s | 1055 s, 1389 s |  | loop |
| controller setup slack, worse of ss_100C_1v60 and ff_n40C_1v95 and of ICP_SCALE 123 and 212, 5% derate | ≥ 0 ns | 1.309 | | | routed layout of the controller | flow |
| controller hold slack, same | ≥ 0 ns | 0.148 | | | routed layout of the controller | flow |
| violations after detailed routing | 0 | 0 | | | routed layout of the controller | flow |

The controller measures the band step over two counts of 256 reference cycles, so that a count
either way moves the pump code by at most one step, and the bandwidth and phase margin rows hold
at all three readings of the step (doc/notes/band_step_resolution.rst). It keeps the closer of the
searched band and its upper neighbour, so every lock lies within half a band step of vdd/2
(doc/notes/band_upper_half_hot.rst). It then holds that band, and a band tunes over about ten
band steps a volt, so the band held after calibration still reaches N × 50 MHz inside the tuning
window when the die moves between −40, 25 and 125 °C or the supply between 1.71 and 1.89 V: the
band_hold rows above give the worst of N = 8 to 14 over ten such moves at each corner, and the
datasheet's Temperature drift gives each move (doc/notes/band_hold_drift.rst). The wider tuning
raises the oscillator gain to 229 to 785 MHz/V near 700 MHz, so a pump cell carries 2.17 µA at tt
and ICP_SCALE is 123, and the V-to-I's noise is the largest jitter term. The fit's residual
is 13 to 18% of the step, because the linear loop takes the detector as a delay, so the fitted
factor is good to about that much.

The logic bench (`bash tb/run.sh`, Verilator and Icarus) ran 45 cases at both pump-code scales with no failure, and the
reset test in Icarus found no unknown output. The loop run starts from the vtune at which the
preset band gives 700 MHz and settles for as many reference cycles as the linear loop at the
corner needs to bring a 1.5 ns start within 5 ps (doc/notes/loop_settling_tail.rst). It then holds
20 cycles, and the model, started from the transistors' state at the release, is compared with
the transistors over the settling and held cycles (doc/notes/loop_start_comparison.rst). The
reference is then delayed by 0.25 ns, and the linear loop's gain is fitted to the response. The
model for the comparison is fitted on the preset band near the lock only. The spur's numerical
floor at the loop's 28 ps step is −67.8 dBc at tt. `python3 -m benches.loop --ratio N` runs the
loop at any N from 8 to 14 (14 by default, as CI runs it). The loop's times are from that CI run,
where other benches shared the machine, not from a quiet machine.

### Supply-regulated variant

ring_vco_regulated (ip/ring_vco_regulated.spice) has the ports of ring_vco and runs a plain
five-stage inverter ring (ip/ring_regulated.spice) on a rail set by a regulator
(ip/regulator.spice). The band code picks one of 16 taps of a resistor string fed from the
regulator's own reference, and vtune adds a fine part. A PMOS pass device on 29 pF holds the rail,
and osc is restored to the full vdd swing before the divider and the buffer. pll_core_regulated
(ip/pll_core_regulated.spice) is pll_core with it in place of ring_vco, and the controller runs it
at ICP_SCALE 212. Every figure below is from the schematic, with the bias cell, the clock buffer
and the divider as the ring's load, or from the model fitted to it. The rows of the ring, the
regulator, the duty cycle and the supply come from the same CI run as the table above and agree
with the CI run of eba7d18 to the digits shown. In that run of 19e2b13 the regulated core's pump
still had the bare core's cells of 2.17 µA, so the model_regulated and loop_regulated rows come
from `signoff sim` runs of each of their conditions at the present revision, whose pump has cells
of 6.9 µA. They agree with the CI run of eba7d18 within 0.2% at ff and −40 °C and to the digits
shown elsewhere. The bare
ring's pushing and supply-induced jitter are printed beside the regulated ones with no limit.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest band at vtune = 0.5 V, ±T | ≤ 400 MHz | 62.0 to 145.1 | 59.1 to 118.7 | 65.4 to 188.7 | ring_regulated |
| highest band at vtune = vdd − 0.5 V, ±T | ≥ 700 MHz | 1182.0 to 1246.6 | 1051.0 to 1103.8 | 1371.3 to 1430.8 | ring_regulated |
| worst overlap of adjacent bands, ±T | ≥ 20% | 50.5 | 49.5 | 52.9 | ring_regulated |
| 700 MHz inside the window of the band chosen at the other temperature extreme | ≥ 0% | 6.29 | | | ring_drift_regulated |
| pushing at 700 MHz from a ±45 mV vdd step, regulated | ≤ 30 MHz/V | 8.39 | 11.15 | 22.71 | supply |
| the same, bare ring | | 228.5 | 450.1 | 134.7 | supply |
| jitter from 1 mV rms of white vdd noise, 10 kHz to 100 MHz, loop at 1.2 MHz, regulated | ≤ 1 ps | 0.46 | 0.45 | 0.59 | supply |
| the same, bare ring | | 6.60 | 13.05 | 3.91 | supply |
| vreg within 1% after en rises | ≤ 2 µs | 1.19 | 1.64 | 0.91 | regulator |
| regulator power, ring current excluded | ≤ 0.3 mW at tt | 0.246 | 0.197 | 0.279 | regulator |
| duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples | 45 to 55% | 48.4 to 50.5 | 49.0 to 50.9 | 47.9 to 50.5 | duty_regulated |
| band step 7 to 8 after four reference cycles, residual | < 1 count | 0.27 | 0.67 | 0.12 | regulator |
| output noise at 100 kHz, 1 MHz and 10 MHz | 5 nV/√Hz budget | 68, 17.5, 13.3 | 62, 29.9, 26.1 | 106, 14.8, 9.6 | regulator |
| fine gain a, vreg over vtune at 10 kHz | | 0.109 | 0.240 | 0.051 | regulator |
| lock time from reset, band search included, N = 8 to 14, ±T, model | ≤ 25 µs | 21.87, N = 8 not locked in 60 at −40 °C | 21.87 | 21.87, N = 10 and 13 not locked in 60 at −40 °C | model_regulated |
| unity-gain frequency, N = 8 to 14, three readings of the band step, ±T, model | 1.2 to 3.5 MHz | 0.184 to 5.89 | 1.21 to 8.90 | 0.196 to 5.60 | model_regulated |
| phase margin, same, ±T, model | ≥ 55° | 32.7 to 68.2 | 6.6 to 69.1 | 27.9 to 66.8 | model_regulated |
| random jitter at 700 MHz, 10 kHz to 25 MHz, ±T, model, estimated from simulated device noise | ≤ 15 ps (12 ps stretch) | 9.43 | 7.90 to 18.19 | 11.77 | model_regulated |
| of which the regulator's output noise through S | | 9.09 | 7.48 to 17.03 | 11.41 | model_regulated |
| held phase error, power, model agreement and fitted unity-gain frequency of the transistor loop, N = 14 | ≤ 150 ps, ≤ 9 mW, ≤ 20%, 1.2 to 3.5 MHz | not measured: the bench stops at its preset | | | loop_regulated |

At ff the pushing step read 11.1 MHz/V in a `signoff sim` run of the same design and 22.7 MHz/V in
this CI run, while the .ac of the same benches read 8.5 and 7.8 MHz/V, so the step figure there is
good to about ±10 MHz/V (doc/notes/regulator_supply_rejection.rst). The regulator's own reference
keeps the rail off vdd, because the bias cell's ibias moves by 12 to 16 %/V
(doc/notes/regulator_supply_rejection.rst).

The ring's and the regulator's rows are met. The variant's loop rows are not, and stand in
signoff/pending with their figures and three recorded attempts at the regulator
(doc/notes/regulator_fine_gain_spread.rst). vreg is bent against vtune, because the fine pair
balances at the string's top and is steered to one side a few hundred millivolts away, so Kvco moves
by a factor of seven within a band, and the fine gain over the DAC step spreads by 8.5 over the
corners, which one pump-code scale cannot take out (doc/notes/regulated_fine_span_shape.rst). At tt
and 125 °C and at ff and 125 °C the model bench stops at its filter fit, which misses the simulated
impedance by 3.5 and 4.2% against its 3% check with the regulator as the filter's load
(doc/notes/regulated_filter_fit_hot.rst). The loop bench stops at its preset, because the band that
the search keeps at tt reaches only 683.6 MHz once the hold follower's offset has drained from the
set line (doc/notes/regulated_loop_held_offset.rst). Locked by hand in the next band outside
sign-off, the transistor loop held 9.17 ps, drew 2.29 mW and agreed with its model within 7.8%, at a
fitted unity-gain frequency of 5.38 MHz (doc/notes/regulated_loop_bandwidth.rst). The regulator's
output noise misses its 5 nV/√Hz budget (doc/notes/regulator_noise_budget.rst), and its term
dominates the variant's jitter.

## Release

`signoff run signoff/ring_vco.toml --release`, with the ring of revision 19e2b13, in this checkout
beside the shared lock, ended as follows:

```
signoff 1.6c: ring_vco (analog, sky130); logs in build/signoff/ring_vco
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 3 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 4 s
PASS  drc          1 of 1 items passed, 13 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         2 of 2 items passed, 53 s
        note: decks with kit devices that are in no layout: ring_alone (105)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 13 s
figures: ring_vco.area_um2=47925
SIGNOFF PASS ring_vco: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff run signoff/lulring.toml --release` was not run on this revision. By `signoff help`, the
release bars allow no open item but a row marked out_of_reach, and lulring has nine rows of the
regulated variant and three aims open in signoff/pending, none marked out_of_reach, so it cannot
pass a release until they are met or so marked.

## Use

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| Magic with the sky130A tech files | `make layout`, the ring's GDS from layout/ring_vco.tcl and its extraction from layout/extract.tcl |
| sky130A under $PDK_ROOT | device models |
| Verilator 5.046 and Icarus Verilog 13 | the controller, its testbench and the real-number model |
| OpenROAD flow scripts under $FLOW_HOME, with OpenROAD, Yosys and KLayout | `make flow`, the controller placed and routed for sky130hd (flow/run.sh) |
| Python 3 with NumPy | the loop and model benches, the fit and the measurement code |

Two commands do the set-up and the main work:

```
make        # the closed loop on transistors at the typical corner, with its figures
make test   # the tests of the project's measurement, fit, model and noise code
```

`make` builds the ring's layout and its extraction, then prints each row that the loop bench serves
at the typical corner on the extracted ring, model_agreement included. `make model`
runs the model bench at the typical corner (`CORNER=ss` for another), `make logic` the
controller's testbench in both simulators and `make flow` the controller's flow into build/flow.

`make signoff` runs `signoff run` on each configuration in signoff/, the whole sign-off at tt, ss
and ff, at both temperature ends where a row asks for them, with mismatch where a row asks for it,
and the planted faults. The clean-clone run of revision 19e2b13 quoted above took 4,197 s on
8 cores with the set-up, the tests and the layout. It exited 1 with SIGNOFF FAIL for lulring, because
the start deck's settled run at ss failed its operating point ("Transient op failed, timestep too
small") and search_start gave no value there. Every other row that failed was on the pending list,
4 of 4 faults were caught, and ring_vco ended SIGNOFF PASS. The start deck now holds the ring's
nodes at their stopped levels in that operating point (doc/notes/ring_start_extraction_order.rst).
The clean-clone run of revision 27e8e8f, with that deck and with the regulated core's pump cells
of 6.9 µA, took 3,722 s, exited 0 and ended SIGNOFF OPEN for lulring (47 of 55 rows met, and every
row that failed on the pending list; 4 of 4 faults caught in 742 s) and SIGNOFF PASS for ring_vco.
Its band hold figures were those of the run of 19e2b13. The start row above comes from the
clean-clone run of revision 46eddc8, whose build sorts the extracted capacitors and whose start
deck pins the ring in its settled run's operating point (doc/notes/ring_start_extraction_order.rst). Both runs are over the 50-minute bound and the 30-minute aim (doc/notes/ci_run_time.rst). The wall times of the benches, from their run folders,
were:

| Bench | Runs | Wall time a run | Sum |
|---|---|---|---|
| loop | 3 | 1,374 to 1,422 s | 4,185 s |
| duty | 30 | 51 to 137 s | 2,400 s |
| model | 6 | 318 to 402 s | 2,141 s |
| ring_start, ss stopped at its settled run | 3 | 425 to 972 s | 2,029 s |
| pfdcp | 33 | 39 to 112 s | 1,725 s |
| ring | 6 | 190 to 244 s | 1,315 s |
| band_hold | 3 | 292 to 462 s | 1,144 s |
| divider | 3 | 202 to 250 s | 657 s |
| logic, both pump-code scales | 1 | 497 s | 497 s |
| flow, both pump-code scales | 1 | 486 s | 486 s |
| pfdcp_hold | 3 | 83 to 115 s | 285 s |
| band_steps | 3 | 82 to 90 s | 261 s |
| ring_drift | 1 | 76 s | 76 s |
| pfdcp_dc | 3 | 12 to 21 s | 48 s |
| bias, buffer, filter_ac, filter_hold | 12 | under 4 s | 11 s |
| bare variant's benches with logic and flow | | | 17,260 s, against 11,000 s |
| duty_regulated | 30 | 76 to 380 s | 5,135 s |
| ring_regulated | 6 | 135 to 373 s | 1,484 s |
| model_regulated, with the bare core's pump cells | 6 | 152 to 188 s | 994 s |
| regulator | 3 | 107 to 148 s | 382 s |
| supply | 3 | 77 to 139 s | 335 s |
| loop_regulated | 1 | 95 s | 95 s |
| ring_drift_regulated | 1 | 83 s | 83 s |
| regulated variant's benches | | | 8,508 s |
| all benches | | | 25,768 s |
| faults: regulator_inputs_swapped, band_search_wrong_way, band_leg_as_neighbour, pump_bits_reversed | 4 | | 869 s, against 2,000 s |

In that run the regulated model's hot conditions at tt and ff passed their filter fit with the bare
core's pump cells. With the present pump they stop there, as in the CI run of eba7d18, and
loop_regulated stops at its preset, so a run of the regulated loop in full would add about 700 s.
The model bench runs three ngspice runs side by side in its run folder, so its core-seconds are
about twice its wall time. All four faults were caught: the band leg sized as its neighbour by
band_carry_low, the pump bits reversed by pump_code_scale, the band search turned the wrong way
by logic_failures and the regulator's amplifier inputs swapped by regulator_settle. The last line of `signoff run` is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make bench BENCH=ring
CORNER=ss` runs one bench at one corner. `make crossings` runs each block's shortest bench and
the model bench at slow and cold and at fast and hot with low supply, outside CI, and `make plots`
redraws the datasheet's plots from the last sign-off run (it installs matplotlib).
