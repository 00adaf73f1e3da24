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

The ring is drawn (layout/ring_vco.tcl) and every bench of signoff/lulring.toml now simulates its
extracted netlist, with the ring re-centred for the drawn wiring (doc/notes/ring_drawn_wiring.rst).
The drawn ring's own figures, from `signoff run signoff/ring_vco.toml` on the extracted layout
(capacitance only), are these:

| Figure | Limit | Result | Source | Run |
|---|---|---|---|---|
| DRC, kit's KLayout deck and Magic | 0 errors | 0 | extracted layout | ring_vco drc |
| LVS | match | match | extracted layout | ring_vco lvs |
| highest band at vtune = vdd − 0.5 V, tt, ss, ff at −40 and 125 °C | ≥ 700 MHz | 767.7 (ss, −40 °C) to 1311.4 | extracted layout | ring_vco ring_alone |
| area | | 39,028 µm² | extracted layout | ring_vco area_um2 |
| duty cycle at clk_out, 400 to 700 MHz, 10 mismatch samples, tt | 45 to 55% | 48.3 to 49.2 | extracted ring, schematic buffer | lulring duty at tt |

The model fit does not finish on the extracted ring yet (doc/notes/fit_extracted_ring_table.rst),
so the table below is the last full sign-off, of revision f4d1009 with the schematic ring and its
wire estimates before the re-centring. Its figures have not been read again on the drawn ring.

Each figure in the table below comes from the schematic (SPICE netlists with junction areas and
estimated wire loads) or from the real-number model fitted to it at the same corner, as the Source
column says. Jitter is an estimate from simulated device noise, because ngspice's devices are
silent in transient. Rows marked ±T run at −40 and 125 °C at every corner, in place of the
corner's own temperature, and give the range over both.

Every figure below comes from one run of `bash .ci/run` on a clean clone of revision f4d1009, with
an empty HOME, on the 8-core machine of this workplace: `signoff run signoff/lulring.toml` runs
each bench at tt, ss and ff. The Bench column names the bench; one bench alone runs as
`signoff sim signoff/lulring.toml BENCH --corner C` (with `--at temp=T` for the ±T rows).

| Figure | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| lowest band at vtune = 0.5 V, ±T | ≤ 400 MHz | 147 to 156 | 126 to 146 | 167 to 170 | schematic | ring |
| highest band at vtune = vdd − 0.5 V, ±T | ≥ 700 MHz | 1035 to 1147 | 800 to 933 | 1359 to 1368 | schematic | ring |
| worst overlap of adjacent bands, ±T | ≥ 20% | 50.1 | 42.4 | 57.2 | schematic | ring |
| static phase error, 10 mismatch samples, five window points | ±150 ps | −15.1 to 43.2 (50) | −24.3 to 45.4 (50) | −10.1 to 36.9 (50) | schematic | pfdcp |
| lock time from reset, band search included, N = 8 to 14, ±T | ≤ 25 µs | 16.75 to 17.39 | 16.75 | 16.75 to 17.39 | model fitted at the corner | model |
| unity-gain frequency, N = 8 to 14, ±T | 1.2 to 3.5 MHz | 1.96 to 2.45 | 1.69 to 2.41 | 2.30 to 2.97 | model | model |
| phase margin, N = 8 to 14, ±T | ≥ 55° | 63.0 to 64.6 | 62.5 to 66.1 | 60.7 to 63.0 | model | model |
| random jitter at 700 MHz, 10 kHz to 25 MHz, ±T | ≤ 15 ps (12 ps stretch) | 5.67 to 6.36 | 5.39 to 5.95 | 5.33 to 6.58 | model, estimated from simulated device noise | model |
| phase error over the last 20 reference cycles | ≤ 150 ps | 40.1 | 69.8 | 30.5 | schematic | loop |
| phase error at the start of the run | ≥ 1000 ps | 1507 | 1481 | 1515 | schematic | loop |
| reference spur at 700 MHz | ≤ −35 dBc | −59.9 | −56.8 | −56.8 | schematic | loop |
| power of all blocks at 700 MHz | ≤ 9 mW at tt (6 mW stretch) | 2.89 | 2.64 | 3.23 | schematic | loop |
| model against transistors, 1 ns reference step over 2 µs | ≤ 20% | 12.8 | 11.9 | 10.3 | model and schematic | loop |
| band and pump code of the loop run |  | 8, 9 | 10, 11 | 6, 7 |  | loop |
| ngspice analysis time of the closed loop | 60 min time-out | 1393 s | 1265 s | 1504 s |  | loop |

The logic bench (`bash tb/run.sh`, Verilator and Icarus) ran 19 cases with no failure, and the
reset test in Icarus found no unknown output. The loop run settles for 50 reference cycles from
the vtune at which the preset band gives 700 MHz, holds 20, then takes a 1 ns step of the
reference and compares 100 cycles with the model started from the same state. The spur's
numerical floor at the loop's 28 ps step is −67.8 dBc at tt. The loop's analysis times are from
that CI run, where other benches shared the machine, not from a quiet machine.

The rows that are not met or not read on the drawn ring yet, and the parts not built yet (the
logic's OpenROAD flow and the supply-regulated ring), are listed in signoff/pending with their
reasons.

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
and the planted faults. In the clean-clone run quoted above, on 8 cores, the benches took 43 minutes (2,595 s) and the three planted faults, which rerun the ring and the model at six conditions, 23 minutes (1,354 s, all caught), 66 minutes in all, so CI is over its 30-minute aim; the ff loop and ring_start are the longest benches. Its last line is the verdict.
SIGNOFF OPEN means that everything that failed is on the pending list. `make bench BENCH=ring
CORNER=ss` runs one bench at one corner. `make crossings` runs each block's shortest bench and
the model bench at slow and cold and at fast and hot with low supply, outside CI, and `make plots`
redraws the datasheet's plots from the last sign-off run (it installs matplotlib).
