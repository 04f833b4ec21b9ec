# birch-tick

birch-tick is a hard-IP time-to-digital converter on IHP SG13G2. It stamps the rising edge of a
frame delimiter (`HIT`) against a 250 MHz reference clock (`REFCLK`) with a fine LSB of 50 ps or
better, wakes in nanoseconds from `EN` and sleeps between frames. A free-running ring of nine
pseudo-differential pseudo-NMOS delay cells with buffered multi-path feed-forward is sampled by two
latch banks: bank A closes on the hit, bank B on every reference edge. A TSPC Johnson prescaler and a
counter in the logic give the coarse count, and the ring's period is measured after every hit by
counting its states over eight reference periods, so there is no PLL and no trim. The technique is
that of *A massively scalable Time-to-Digital Converter with a PLL-free calibration system in a
commercial 130 nm process* (Sections 2.1 to 2.3).

```
 EN ──► enbuf ──► pd (loads), rst/rstb (ring, prescaler), lrst_n (logic)
                      ┌──────── ring: 9 dcell + 9 dbuf, feed-forward from dbuf i-4 ────────┐
                      └──┬─────────────── b_p/b_n[8:0] ──────────────────┬────────────────┘
                         │                                               │ 18 taps (2 real on dbuf 0)
 HIT ─50Ω─► rx ─► gdrv A ── ga ─► bank A: 9 latch + 8 jlatch ──┐         ▼
            └──► clkbuf ── hitc ───────────────────────────────┤   prescaler: Johnson ÷8 on c,
 REFCLK ─50Ω► rx ─► gdrv B ── gb ─► bank B: 9 latch + 8 jlatch ┤   copy on c+9 ──► jp, jl, div
            └──► clkbuf ── rclk ───────────────────────────────┤
 opena, openb ◄── conv_ctrl (SystemVerilog) ◄───────────────────┘──► TS_VALID, TS_OFFSET, CAL, READY, MISS
```

## 1. Results

Each figure below names the run that made it and whether it comes from the schematic, an extracted
layout or the model. Every figure in the table is a schematic one (xschem leaf cells with estimated
wire loads, hand-written SPICE above them, logic in Icarus through d_cosim), or the model's from
schematic cells (the `model` rows, from `signoff sim` runs of the `model` bench). The drawn ring core
(`layout/ring.tcl`, `signoff/ring_core.toml`: DRC and LVS pass, bare-core LSB 48.2 ps at ss, 32.0 x 24.0 um)
extracts to an LSB of 53.3 ps at ss and 33.1 ps at tt in the ring bench, over the 50 ps row at ss, so
the converter's benches still run the schematic ring (`docs/notes/ring-layout-extraction.md`).
Unless a row says otherwise, the run is the whole `.ci/run` on a clean clone of commit dc2a252
(2026-12-22). The datasheet (`docs/datasheet.md`) gives every figure at every corner.

The table gives each row of the specification with its figure from that run.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| timestamp error, typical (`ts_error_typ`) | within 1.5 LSB | 1.09 LSB worst (1.05 wake 1, 1.09 wake 2) | tt | `tdc` | schematic, logic in d_cosim |
| timestamp error, every corner (`ts_error`) | within 1.5 LSB | 1.15 LSB worst (fs wake 2), every corner and wake | all | `tdc` | schematic, logic in d_cosim |
| fine LSB (`lsb`) | at most 50 ps | 41.3 ps worst (ss, 85 C); 16.2 ps best; the drawn core extracts at 53.3 ps at ss (pending, ring_extracted) | all, -40 and 85 C | `ring` | schematic; extracted in the ring bench by hand |
| fine LSB, stretch (`lsb_stretch`) | at most 30 ps | 25.5 ps (33.1 ps with the extracted core) | tt | `ring` | schematic |
| start-up (`startup`) | at most 3 ns | 1.07 ns worst (ss, 85 C) | all, -40 and 85 C | `ring`, after 10 us asleep | schematic |
| DNL (`dnl`) | at most 0.8 LSB | 0.39 LSB worst of 20 mismatch runs each | tt, ss | `ring`, fixed-seed mismatch | schematic |
| coarse margin (own rows) | at least 1.5 states | 1.65 (fs, -40 C); 1.48 over the tt mismatch samples (missed, pending) | all | `ring` | schematic |
| active power (`active_power`) | at most 7 mW | 8.06 mW (6.29 analog + 1.76 logic): missed | tt | `tdc` | schematic + Liberty |
| power-down current (`pd_current`) | at most 2 uA | 0.547 uA (0.036 VDDA + 0.512 logic leakage) | tt | `standby` | schematic + Liberty |
| model LSB (`model_lsb`), precision (`ssp`) | 10 %, 0.7 LSB | 4.13 % worst (sf), 3.42 % at tt; 0.500 LSB worst for one interval counted between two ring samples (datasheet, section 6); jitter estimated from .noise | all | `model` | model from schematic cells |
| logic bench (`logic_bench`, `logic_reset`) | 0 | 0 failed checks; 0 unknowns | | `logic` (Icarus) | RTL |
| logic flow (`flow_setup`, `flow_hold`, `flow_routed`) | slack at least 0, 0 violations | setup +0.05 ns, hold +0.05 ns, 0 DRC and antenna violations; 70,183 um2 of cells | slow and fast Liberty, 5% derate | `flow` | routed layout, stock OpenROAD flow |
| planted faults | caught | the vote window (logic bench), the unclamped latch output (`pd_clamp`), the feed-forward from the cell's own output (`model_lsb`), the uncrossed pair (LVS, `signoff/ring_core.toml`) | | | |

Each block's supply current at tt (`make supply`, schematic, no hit) is in `docs/records/supply-tt.txt`:
ring 4.56 mW, bank latches 0.88 mW, prescaler 0.48 mW, tap loads 0.25 mW, the rest 0.22 mW.

Rows not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## 2. Commands

The main job, the whole converter at typical with each hit's stamp and error:

    make tdc

It runs the `tdc` bench at tt, both wakes, and prints each stamp. While `active_power` is missed
(pending) it ends with exit status 2 after printing the stamps: in a fresh clone of commit cd0a0d2
with an empty HOME it took 6.8 minutes of wall time and gave 1.09 LSB worst error and 8.06 mW
(2026-12-23, schematic).

The tests:

    make test

The project's sign-off is the `signoff` command installed on the machine (`signoff help`); the
project needs it, with ngspice 45, xschem, Icarus Verilog, Yosys, OpenSTA (`sta`), the OpenROAD flow
scripts under `$FLOW_HOME` (`make flow`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/birch_tick.toml` runs every bench at every corner
and prints a verdict on its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list. CI (`.ci/run`) builds everything from source, runs `make test`
and then `signoff run` on each configuration in `signoff/`.

## 3. Layout of the repository

The table lists where each part lives.

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, each drawn with wires: dcell, dbuf, latch, jlatch, tap, tapload, tspc, clkbuf, rx, gdrv, logicin, enbuf; `make schematic-png` draws `docs/dcell-schematic.png` |
| `layout/` | `ring.tcl`, the Magic script that draws dcell, dbuf and the ring core (`make layout`), and `render.py`, which draws `docs/ring-layout.png` |
| `spice/` | hand-written levels above: ring, prescaler, core, birch_tick (core and logic with bridges) |
| `rtl/` | `conv_ctrl.sv`, the conversion logic, and the wrapper that d_cosim loads |
| `benches/` | ngspice decks (`ring`, `tdc`, `standby`) and their measurement scripts |
| `flow/` | synthesis on sg13g2_stdcell, the logic's Liberty power, and the stock OpenROAD flow of the logic (`flow.sh`, its configuration, constraints and figure script) |
| `model/` | the ring's edge-time model: cell characterisation, recurrence, jitter estimate, precision and timestamp error |
| `tests/` | pytest for the measurement scripts, the flow's figures and the model, the logic's self-checking bench and reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/`, `docs/` | the design review table, the datasheet and design-failure notes |

## 4. Run times

The whole `.ci/run` on a clean clone of commit 1c90a5d took 30.4 minutes of wall time and 144 CPU
minutes on this 8-core machine, with an empty HOME (2026-12-23), and ended with exit status 0
(birch_tick SIGNOFF OPEN with the same two missed rows, 8.06 mW and 1.48 states, ring_core SIGNOFF
PASS). The 30-minute aim is missed; the 200 CPU
minutes that a 2-core machine needs to finish within CI's 120 minutes are met. One `tdc` run takes
about 5 (ss) to 13 (ff) minutes with eight running at once, one `ring` run about 1.6 CPU minutes,
one `model` run 84 to 104 CPU seconds, the logic's flow about 12 CPU minutes.
