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

Each figure comes from the schematic (SPICE netlists with junction areas and estimated wire loads)
or from the real-number model fitted to it at the same corner, as the Source column says; no block
is drawn yet. Jitter is an estimate from simulated device noise, because ngspice's devices are
silent in transient. Rows marked ±T run at −40 and 125 °C at every corner, in place of the
corner's own temperature, and give the range over both.

RESULTS_TABLE

The rows that are not met yet, and the parts not built yet (the duty-cycle bench, the logic's
OpenROAD flow, the ring's layout with its planted fault, and the supply-regulated ring), are
listed in signoff/pending with their reasons.

## Use

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at the corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| sky130A under $PDK_ROOT | device models |
| Verilator 5.046 and Icarus Verilog 13 | the controller, its testbench and the real-number model |
| Python 3 with NumPy | the loop and model benches, the fit and the measurement code |

Two commands do the set-up and the main work:

```
make        # the closed loop on transistors at the typical corner, with its figures
make test   # the tests of the project's measurement, fit, model and noise code
```

`make` prints each row that the loop bench serves, model_agreement included. `make model`
runs the model bench at the typical corner (`CORNER=ss` for another) and `make logic` the
controller's testbench in both simulators.

`make signoff` runs `signoff run` on each configuration in signoff/, the whole sign-off at tt, ss
and ff, at both temperature ends where a row asks for them, with mismatch where a row asks for it,
and the planted faults. CI_TIME_LINE Its last line is the verdict.
SIGNOFF OPEN means that everything that failed is on the pending list. `make bench BENCH=ring
CORNER=ss` runs one bench at one corner. `make crossings` runs each block's shortest bench and
the model bench at slow and cold and at fast and hot with low supply, outside CI, and `make plots`
redraws the datasheet's plots from the last sign-off run (it installs matplotlib).
