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

The rest come from one run of `bash .ci/run` on a clean clone of revision 1e2511d, with an empty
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
| lowest band at vtune = 0.5 V, ±T | ≤ 400 MHz | 210.6 to 233.6 | 172.6 to 202.1 | 255.0 to 268.7 | extracted ring | ring |
| highest band at vtune = vdd − 0.5 V, ±T | ≥ 700 MHz | 1007.5 to 1017.3 | 767.2 to 807.1 | 1267.9 to 1309.6 | extracted ring | ring |
| worst overlap of adjacent bands, ±T | ≥ 20% | 33.3 | 24.9 | 38.6 | extracted ring | ring |
| 700 MHz inside the window of the band chosen at the other temperature extreme | ≥ 0% | 0.55 | | | extracted ring | ring_drift |
| ring frequency at the search's first count against the settled ring | ±1% | −0.009 | 0.013 | 0.015 | extracted ring | ring_start |
| duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples | 45 to 55% | 47.4 to 49.4 | 47.5 to 49.5 | 47.4 to 49.5 | extracted ring | duty |
| static phase error, 10 mismatch samples, five window points | ±150 ps | −11.7 to 43.1 | −24.5 to 45.9 | −10.2 to 42.5 | schematic | pfdcp |
| lock time from reset, band search included, N = 8 to 14, ±T | ≤ 25 µs | 16.75 to 17.39 | 16.75 to 17.39 | 16.75 | model fitted at the corner | model |
| unity-gain frequency, N = 8 to 14, ±T | 1.2 to 3.5 MHz | 1.82 to 2.88 | 1.23 to 2.51 | 1.77 to 3.12 | model | model |
| phase margin, N = 8 to 14, ±T | ≥ 55° | 61.4 to 66.6 | 62.6 to 68.9 | 60.8 to 66.1 | model | model |
| random jitter at 700 MHz, 10 kHz to 25 MHz, ±T | ≤ 15 ps (12 ps stretch) | 3.36 to 3.49 | 3.16 to 3.67 | 3.66 to 4.32 | model, estimated from simulated device noise | model |
| phase error over the 20 held reference cycles | ≤ 150 ps | 26.2 | 24.1 | 14.6 | extracted ring | loop |
| of which the linear loop's start tail | | 4.8 | 5.0 | 5.0 | model fitted in the loop run | loop |
| phase error at the start of the run | ≥ 1000 ps | 1502 | 1495 | 1521 | extracted ring | loop |
| reference spur at 700 MHz | ≤ −35 dBc | −66.9 | −67.8 (floor) | −57.5 | extracted ring | loop |
| power of all blocks at 700 MHz | ≤ 9 mW at tt (6 mW stretch) | 3.28 | 3.07 | 3.51 | extracted ring | loop |
| model against transistors, 1 ns reference step over 2 µs | ≤ 20% | 5.9 | 10.9 | 7.7 | model and extracted ring | loop |
| band, band step in counts and pump code of the loop run |  | 7, 15, 10 | 11, 10, 15 | 5, 21, 7 |  | loop |
| settling cycles chosen from the linear loop |  | 105 | 144 | 77 |  | loop |
| ngspice time of the closed loop, and the bench's wall time | 66 min time-out | 1370 s, 1743 s | 1506 s, 1861 s | 1387 s, 1796 s |  | loop |
| controller setup slack, worse of ss_100C_1v60 and ff_n40C_1v95, 5% derate | ≥ 0 ns | 1.82 | | | routed layout of the controller | flow |
| controller hold slack, same | ≥ 0 ns | 0.14 | | | routed layout of the controller | flow |
| violations after detailed routing | 0 | 0 | | | routed layout of the controller | flow |

The controller keeps the closer of the searched band and its upper neighbour, so every lock lies
within half a band step of vdd/2 (doc/notes/band_upper_half_hot.rst), and R1 and C2 give 1.3
times the first plan's loop gain (doc/notes/bandwidth_half_step.rst). The margins are smallest at
ss and 125 °C, where N = 14 locks in the flat top of band 11 with the pump code at its top: the
unity-gain frequency there is 2.5% over its floor. The transistor loop at ss now settles for 144
cycles in place of 50, and its held error fell from 146 ps to 24 ps, nearly all of it static. A
run at ss with R1 scaled by 0.95 on a copy of the tree (fc 1.15 MHz) held 23.8 ps
(doc/notes/loop_settling_tail.rst).

The logic bench (`bash tb/run.sh`, Verilator and Icarus) ran 24 cases with no failure, and the
reset test in Icarus found no unknown output. The loop run starts from the vtune at which the
preset band gives 700 MHz and settles for as many reference cycles as the linear loop at the
corner needs to bring a 1.5 ns start within 5 ps (doc/notes/loop_settling_tail.rst). It then holds
20 cycles, takes a 1 ns step of the reference and compares 100 cycles with the model started from
the same state. The model for that comparison is fitted on the preset band near the lock only. The spur's
numerical floor at the loop's 28 ps step is −67.8 dBc at tt. The loop's times are from that CI
run, where other benches shared the machine, not from a quiet machine.

The part not built yet, the supply-regulated ring, is listed in signoff/pending with its reason,
and so is CI's run time, which is over its bound.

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
and the planted faults. In the clean-clone run of revision 1e2511d quoted above, on 8 cores, the
benches of signoff/lulring.toml took 43 minutes (2,562 s) and its planted faults 12 minutes
(712 s), 55 minutes (3,313 s) in all with the set-up, the tests and the layout, against 4,286 s
for revision 0e2e4f0. ring_vco's sign-off ran beside lulring's and ended 118 s after the run
began. CI is still over its 45-minute bound and its 30-minute aim (doc/notes/ci_run_time.rst).
The wall times of the benches, from their run folders, were: loop 1,743 s at tt, 1,861 s at ss
and 1,796 s at ff; model 342 to 489 s at each of its six conditions; ring 271 to 327 s;
ring_start 443 to 663 s; divider 437 to 501 s; duty 3,492 s and pfdcp 1,677 s over all their
samples, 92 to 152 s and 40 to 120 s a run; flow 357 s; logic 235 s; pfdcp_hold 79 to 112 s;
ring_drift 62 s; the rest under 10 s. They add up to 18,754 s, about 2,340 s on 8 cores, so the
benches are bound by the cores rather than by the loop. Among the faults, pump_bits_reversed took
713 s, band_leg_as_neighbour 582 s and band_search_wrong_way 316 s.
All four faults were caught, and the run ended SIGNOFF PASS for lulring, with only the
supply-regulated ring listed in signoff/pending, and SIGNOFF PASS for ring_vco. The last line of `signoff run` is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make bench BENCH=ring
CORNER=ss` runs one bench at one corner. `make crossings` runs each block's shortest bench and
the model bench at slow and cold and at fast and hot with low supply, outside CI, and `make plots`
redraws the datasheet's plots from the last sign-off run (it installs matplotlib).
