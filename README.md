# lulring

lulring is a clock-multiplier IP for a many-core inference accelerator. It is an integer-N
charge-pump PLL on SKY130 that multiplies a 50 MHz reference by N = 8 to 14 and drives 400 to
700 MHz into the chip's clock spine (200 fF), from 1.8 V ±5% and −40 to 125 °C. Every analog block
is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po. The oscillator is a five-stage current-starved ring whose range is set by a 4-bit
band code, because corner spread moves a SKY130 ring by a factor of 2 to 2.5.

```
ref_clk ─► pfd ─up/down─► charge_pump ─vctrl─► loop_filter ─vtune─► ring_vco ─osc─┬─► clock_buffer ─► clk_out
            ▲                  ▲                    ▲                   ▲          │
            │ hold             │ icp[3:0], hold_b   │ hold, hold_b      │ band[3:0], vco_en, hold
            │              bias ─ ibias_cp      bias ─ ibias_vco ───────┘          │
            └──── fb_clk ◄── divider (N = 8 + n[2:0]) ◄────────────────────────────┘
```

The blocks are in ip/, one file each, and ip/pll_core.spice connects them. doc/datasheet.rst
describes the design, doc/design_review.rst the review of the plan and doc/notes/ each design
failure met on the way, with its cause and fix.

## Results

All figures come from the schematic (SPICE netlists with junction areas and estimated wire
loads), simulated by the sign-off command on the benches in benches/; no block is drawn yet. Each
row names its run.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| lowest band at vtune = 0.5 V | ≤ 400 MHz | 146 | 140 | 160 | `signoff sim signoff/lulring.toml ring --corner C` |
| highest band at vtune = vdd − 0.5 V | ≥ 700 MHz | 1098 | 930 | 1364 | same runs |
| worst overlap of adjacent bands | ≥ 20% | 56.9 | 39.6 | 64.5 | same runs |
| static phase error, 10 mismatch samples | ±150 ps | −29.8 to 37.2 | −29.8 to 41.9 | −25.7 to 38.8 | `signoff sim signoff/lulring.toml pfdcp --corner C --samples 10` |
| phase error over the last 20 reference cycles | ≤ 150 ps | 10.5 | 6.4 | 31.9 | `signoff sim signoff/lulring.toml loop --corner C`; tt is `make` |
| phase error at the start of the run | ≥ 1000 ps | 1504 | 1502 | 1483 | same runs |
| reference spur at 700 MHz | ≤ −35 dBc | −70.1 | −86.7 | −49.8 | same runs |
| power of all blocks at 700 MHz | ≤ 9 mW at tt (6 mW stretch) | 2.66 | 2.55 | 2.97 | same runs |
| ngspice analysis time of the closed loop | 20 min aim | 675 s | 579 s | 913 s | same runs |

The ring, pfdcp and loop figures at all three corners come from one run of `make signoff`. The
loop run starts from the band that the search chooses at vdd/2 (band 9 at tt, 2.7%
above 700 MHz) with the filter precharged, releases hold with the first compared edges 1.5 ns
apart, settles for 120 reference cycles, holds 20, and then takes a 1 ns step of the reference.

The rows that are not met yet, and the parts not built yet (the real-number model and the jitter
estimate, the control logic, its flow, the ring's layout, the duty-cycle bench and three of the
planted faults), are listed in signoff/pending with their reasons.

## Use

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; it runs every bench at the corners and holds each figure to the specification |
| ngspice 45 | every simulation |
| sky130A under $PDK_ROOT | device models |
| Python 3 with NumPy | the loop bench and the measurement code |

Two commands do the set-up and the main work:

```
make        # the closed loop on transistors at the typical corner, with its figures
make test   # the tests of the project's measurement code
```

`make` prints each row that the loop bench serves. It exits non-zero while one of them is unmet:
until the real-number model exists, model_agreement has no value.

`make signoff` runs `signoff run signoff/lulring.toml`, the whole sign-off at tt, ss and ff, with
mismatch where a row asks for it, and the planted faults; it took 22 minutes on 8 cores. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list. `make bench BENCH=ring CORNER=ss` runs one bench at one corner. `make crossings`
runs each block's shortest bench at slow and cold and at fast and hot with low supply, outside CI,
and `make plots` redraws the datasheet's plots from the last sign-off run (it needs matplotlib,
`python3 -m pip install matplotlib`).
