# lulring

lulring is a clock-multiplier IP for a many-core inference accelerator. It is an integer-N
charge-pump PLL on SKY130 that multiplies a 50 MHz reference by N = 8 to 14 and drives 400 to
700 MHz into the chip's clock spine (200 fF), from 1.8 V ±5% and −40 to 125 °C. Every analog block
is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The oscillator is a five-stage current-starved ring whose range is set by a 4-bit
band code, because corner spread moves a SKY130 ring by a factor of 2 to 2.5. A SystemVerilog
controller powers the loop up, chooses the band by counting the divided clock, and sets the pump
code from the band step it measures, so that the loop bandwidth holds over process, temperature
and N.

```
ref_clk ─► pfd ─up/down─► charge_pump ─vctrl─► loop_filter ─vtune─► ring_vco ─osc─┬─► clock_buffer ─► clk_out
            ▲                  ▲                    ▲                   ▲          │
            │ hold             │ icp[3:0], hold_b   │ hold, hold_b      │ band[3:0], vco_en, hold
            │      bias ─ ibias_cp (vgs / R1)   bias ─ ibias_vco ───────┘          │
            └──── fb_clk ◄── divider (N = 8 + n[2:0]) ◄────────────────────────────┘
                    │
                    └──► lulring_control (ref_clk domain): pd, vco_en, hold, band, icp, n, lock
```

The blocks are in ip/, one file each, and ip/pll_core.spice connects them. The controller is
rtl/lulring_control.sv, its testbench is in tb/, and model/ holds the real-number model, the block
fit, the linear loop and the jitter estimate. doc/datasheet.rst describes the design,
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
| highest band at vtune = vdd − 0.5 V, tt, ss, ff at −40 and 125 °C | ≥ 700 MHz | 767.5 (ss, −40 °C) to 1311.1 | extracted ring | ring_vco ring_alone |
| area | | 39,028 µm² | layout | ring_vco area_um2 |
| planted fault band_mirror_contact | caught by lvs | caught | layout | ring_vco faults |

The rest come from one run of `bash .ci/run` on a clean clone of revision 000f856, with an empty
HOME, on the 8-core machine of this workplace, whose `signoff run signoff/lulring.toml` runs each
bench at tt, ss and ff.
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
| lowest band at vtune = 0.5 V, ±T | ≤ 400 MHz | 210.7 to 233.5 | 172.6 to 202.1 | 255.2 to 268.8 | extracted ring | ring |
| highest band at vtune = vdd − 0.5 V, ±T | ≥ 700 MHz | 1007.6 to 1017.3 | 767.2 to 807.1 | 1267.9 to 1309.7 | extracted ring | ring |
| worst overlap of adjacent bands, ±T | ≥ 20% | 33.3 | 24.9 | 38.6 | extracted ring | ring |
| 700 MHz inside the window of the band chosen at the other temperature extreme | ≥ 0% | 0.54 | | | extracted ring | ring_drift |
| ring frequency at the search's first count against the settled ring | ±1% | −0.010 | 0.012 | 0.026 | extracted ring | ring_start |
| duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples | 45 to 55% | 47.4 to 49.4 | 47.5 to 49.5 | 47.4 to 49.6 | extracted ring | duty |
| static phase error, 10 mismatch samples, five window points | ±150 ps | −15.1 to 43.2 (50) | −24.3 to 45.4 (50) | −10.1 to 36.9 (50) | schematic | pfdcp |
| lock time from reset, band search included, N = 8 to 14, ±T | ≤ 25 µs | 16.75 | 16.75 to 17.39 | 16.75 to 17.39 | model fitted at the corner | model |
| unity-gain frequency, N = 8 to 14, ±T | 1.2 to 3.5 MHz | 1.83 to 2.87 | 1.22 to 2.51 | 1.77 to 3.11 | model | model |
| phase margin, N = 8 to 14, ±T | ≥ 55° | 61.4 to 66.6 | 62.6 to 68.9 | 60.8 to 66.1 | model | model |
| random jitter at 700 MHz, 10 kHz to 25 MHz, ±T | ≤ 15 ps (12 ps stretch) | 3.37 to 3.49 | 3.16 to 3.68 | 3.66 to 4.33 | model, estimated from simulated device noise | model |
| phase error over the last 20 reference cycles | ≤ 150 ps | 61.2 | 146.2 | 22.8 | extracted ring | loop |
| phase error at the start of the run | ≥ 1000 ps | 1502 | 1495 | 1524 | extracted ring | loop |
| reference spur at 700 MHz | ≤ −35 dBc | −55.3 | −53.4 | −59.7 | extracted ring | loop |
| power of all blocks at 700 MHz | ≤ 9 mW at tt (6 mW stretch) | 3.28 | 3.07 | 3.51 | extracted ring | loop |
| model against transistors, 1 ns reference step over 2 µs | ≤ 20% | 6.2 | 8.1 | 7.3 | model and extracted ring | loop |
| band, band step in counts and pump code of the loop run |  | 7, 15, 10 | 11, 10, 15 | 5, 21, 7 |  | loop |
| ngspice time of the closed loop | 60 min time-out | 1346 s | 1177 s | 1496 s |  | loop |

The controller keeps the closer of the searched band and its upper neighbour, so every lock lies
within half a band step of vdd/2 (doc/notes/band_upper_half_hot.rst), and R1 and C2 give 1.3
times the first plan's loop gain (doc/notes/bandwidth_half_step.rst). The margins are smallest at
ss and 125 °C, where N = 14 locks in the flat top of band 11 with the pump code at its top: the
unity-gain frequency there is 2% over its floor and the transistor loop's phase error 3% under
its limit.

The logic bench (`bash tb/run.sh`, Verilator and Icarus) ran 24 cases with no failure, and the
reset test in Icarus found no unknown output. The loop run settles for 50 reference cycles from
the vtune at which the preset band gives 700 MHz, holds 20, then takes a 1 ns step of the
reference and compares 100 cycles with the model started from the same state. The spur's
numerical floor at the loop's 28 ps step is −67.8 dBc at tt. The loop's times are from that CI
run, where other benches shared the machine, not from a quiet machine.

The parts not built yet, the logic's OpenROAD flow and the supply-regulated ring, and their rows
are listed in signoff/pending with their reasons.

## Use

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| Magic with the sky130A tech files | `make layout`, the ring's GDS from layout/ring_vco.tcl and its extraction from layout/extract.tcl |
| sky130A under $PDK_ROOT | device models |
| Verilator 5.046 and Icarus Verilog 13 | the controller, its testbench and the real-number model |
| Python 3 with NumPy | the loop and model benches, the fit and the measurement code |

Two commands do the set-up and the main work:

```
make        # the closed loop on transistors at the typical corner, with its figures
make test   # the tests of the project's measurement, fit, model and noise code
```

`make` builds the ring's layout and its extraction, then prints each row that the loop bench serves
at the typical corner on the extracted ring, model_agreement included. `make model`
runs the model bench at the typical corner (`CORNER=ss` for another) and `make logic` the
controller's testbench in both simulators.

`make signoff` runs `signoff run` on each configuration in signoff/, the whole sign-off at tt, ss
and ff, at both temperature ends where a row asks for them, with mismatch where a row asks for it,
and the planted faults. In the clean-clone run of revision 000f856 quoted above, on 8 cores, the
benches of signoff/lulring.toml took 52 minutes (3,116 s) and its planted faults 36 minutes
(2,134 s), 89 minutes (5,320 s) in all with the build and the tests, so CI is over its 30-minute
aim. The model bench at ff and −40 °C and the loop at every corner are the longest runs, and the
fault pump_bits_reversed reruns the model bench at every condition (under it the unity-gain
frequency spread from 0.34 to 5.47 MHz, and bandwidth failed as it must). All four faults were
caught, and the run ended SIGNOFF OPEN for lulring, with only the rows of the flow open, and
SIGNOFF PASS for ring_vco. The last line of `signoff run` is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make bench BENCH=ring
CORNER=ss` runs one bench at one corner. `make crossings` runs each block's shortest bench and
the model bench at slow and cold and at fast and hot with low supply, outside CI, and `make plots`
redraws the datasheet's plots from the last sign-off run (it installs matplotlib).
