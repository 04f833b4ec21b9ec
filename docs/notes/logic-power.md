<!-- ===================================================================
     logic-power.md : conversion logic power against its budget
     =================================================================== -->
# conv_ctrl: logic power over its budget

## Failure

By Liberty at typical, on a gate-level replay of the steady-rate bench (`make logic-power`: 30 ps
LSB, banks transparent while open, 2 us window), the first logic drew 1.25 mW with no hits, 1.66 mW
at 5 hits/us and 2.46 mW at 15 hits/us, about 80 pJ a hit (1.04, 1.48 and 2.35 mW with banks that
read x while open). The IP's 7 mW leaves the logic about 0.6 mW at 15 hits/us.

## Cause

- Every cycle, bank B was decoded and written into an eight-entry history. Each entry's clock
  parked low, where every change of the shared data costs the flop's D pin about 10 fJ, and the
  decoded word changed twice a cycle as the bank opened and closed.
- Synthesis moved the open-bank masks past the first gates (see `logic-bank-input-masks.md`), so
  the decoders toggled at ring speed while a bank was open.
- The coarse counter clocked all its 10 registers on every div edge, and 16 registers ran on rclk.
- Each hit clocked a three-stage scan pipeline of about 70 registers for eight cycles and the
  divider's 42 registers for seven, and shared gated clocks also clocked registers that held.

## Fix

- Bank B is kept raw in four entries written one a cycle: its 13 code and Johnson bits on the
  falling edge, its 6 counter bits on the rising edge. Both clocks park high, and the entries are
  frozen from the stamp until sample k+8.
- Each bank input meets one kept NAND gate, and nothing else, while the bank is open.
- C counts modulo 32 (D stays below 4096 states), and each counter bit is clocked only on the edge
  that flips it.
- Per hit, only the samples a stamp needs are decoded: two for most hits, three at most, then
  sample k+8. Every register group has its own clock gate, token chains time the sequence, and each
  quotient digit lands in its own pair of registers.

The logic now draws 0.50, 0.67 and 1.00 mW (0.53, 0.70 and 1.04 mW with banks reading x), about
33 pJ a hit, on 331 registers and 1945 cells (463 and 2118 before).

## Not met

0.6 mW at 15 hits/us is not reached. Of the 0.50 mW with no hits, about 0.40 mW goes to taking
each bank-B sample into the history (19 register writes a cycle, their clock gates, the pointers
and the hold gates), which every stamp needs because k-1 and k are known only after the hit; the div
domain takes 0.05 mW. Per hit, the divider takes about 12 pJ, and meeting the slow corner cost about
10 pJ (see `logic-slow-corner.md`).
