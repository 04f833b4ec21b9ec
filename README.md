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
layout or the model. No layout and no model exist yet, so every figure is a schematic one (xschem
leaf cells with estimated wire loads, hand-written SPICE above them, logic in Icarus through d_cosim).

The table gives each row of the specification with its best figure so far.

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| timestamp error, typical (`ts_error_typ`) | within ±1.5 LSB | 1.02 LSB (raw 0.47 LSB, 2 stamps) | tt | `tdc` deck cut at 172 ns (one wake), by hand | schematic, logic in d_cosim |
| timestamp error, every corner (`ts_error`) | within ±1.5 LSB | not run: over the CI bound | all | `tdc` | schematic |
| fine LSB (`lsb`) | ≤ 50 ps | 42.9 ps worst (ss, 85 C); 16.9 ps best (ff, -40 C) | all, -40 and 85 C | `ring` | schematic |
| fine LSB, stretch (`lsb_stretch`) | ≤ 30 ps | 26.6 ps | tt | `ring` | schematic |
| start-up (`startup`) | ≤ 3 ns | 1.80 ns worst (ss, -40 C) | all, -40 and 85 C | `ring`, after 10 us asleep | schematic |
| DNL (`dnl`) | ≤ 0.8 LSB | 0.31 LSB (tt), 0.36 LSB (ss), worst of 20 mismatch runs each | tt, ss | `ring`, fixed-seed mismatch | schematic |
| active power (`active_power`) | ≤ 7 mW | 6.84 mW (5.78 analog + 1.06 logic) | tt | `tdc` deck cut at 172 ns, by hand | schematic + Liberty |
| power-down current (`pd_current`) | ≤ 2 uA | 0.318 uA (0.026 VDDA + 0.293 logic leakage) | tt | `standby` | schematic + Liberty |
| model LSB (`model_lsb`), precision (`ssp`) | 10 %, 0.7 LSB | model not built | | | |
| logic bench (`logic_bench`, `logic_reset`) | 0 | 0 failures of 9236 checks; 0 unknowns | | `logic` (Icarus) | RTL |
| logic flow (`flow_*`) | slack ≥ 0, 0 violations | flow not built | | | |

The `tdc` run at tt stamped both hits of its first wake and counted both misses, but its second
stamp carried a calibration two ring cycles long: the prescaler's lag lies outside the windows that
the logic assumes (`docs/notes/johnson-lag.md`).

Rows not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## 2. Commands

The main job, the whole converter at typical with each hit's stamp and error:

    make tdc

The tests:

    make test

The project's sign-off is the `signoff` command installed on the machine (`signoff help`); the
project needs it, with ngspice 45, xschem, Icarus Verilog, Yosys and OpenSTA (`sta`), and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/birch_tick.toml` runs every bench at every corner
and prints a verdict on its last line: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list. CI (`.ci/run`) builds everything from source, runs `make test`
and then `signoff run` on each configuration in `signoff/`.

## 3. Layout of the repository

The table lists where each part lives.

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: dcell, dbuf, latch, jlatch, tap, tspc, clkbuf, rx, gdrv, logicin, enbuf |
| `spice/` | hand-written levels above: ring, prescaler, core, birch_tick (core and logic with bridges) |
| `rtl/` | `conv_ctrl.sv`, the conversion logic, and the wrapper that d_cosim loads |
| `benches/` | ngspice decks (`ring`, `tdc`, `standby`) and their measurement scripts |
| `flow/` | synthesis on sg13g2_stdcell and the logic's Liberty power |
| `tests/` | pytest for the measurement scripts, the logic's self-checking bench and reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/`, `docs/` | the design review table, the datasheet and design-failure notes |

## 4. Run times

The whole-circuit deck runs at about 13 s of CPU for each nanosecond of circuit time at tt
(1532 PSP transistors): the 172 ns cut of `tdc` took 40 minutes on this 8-core machine while other
runs shared it, so a whole `tdc` corner (620 ns) takes over two hours and is bounded to 5 minutes
in CI, where it stays pending (`docs/notes/tdc-simulation-time.md`). One `ring` run takes 3 to 5
minutes. The wall time of the whole `.ci/run` is given below.

The whole `.ci/run` on a clean clone took 46 minutes on this 8-core machine (2026-12-22, shared
with one other simulation), 45 of them in `signoff run`; it ended SIGNOFF OPEN, with every failed
item on the pending list. That is over the 30-minute aim, mostly the 57 `ring` runs (corners,
temperatures and 40 mismatch runs) at 3 to 5 minutes each.
