<!-- ===================================================================
     jlatch-aperture.md : Johnson latch hold failure and aperture match
     =================================================================== -->
# jlatch: a ratioed keeper stuck at ss, and an aperture that drifts with the process skew

The Johnson-bit latch is now of the fine latch's own kind, 13 devices: two inverters d to db to x
(every d edge passes one N and one P edge, as a rail edge does in the fine latch's front end), NMOS
writes with gates on x (pulls y) and db (pulls yb) over one tail on g, a keeper, and an output
inverter y to q; q follows d while g is high. Every node is driven by a static gate, so none floats
in power-down. Figures are from `signoff sim ... latch` on the schematic (bench `latch`); the first
cut's runs are in `build/signoff/h2_latch_corners` and `h2_latch_temps`, the present cell's in
`build/signoff/h2b_latch_CORNER`.

## Failure 1: a falling d never reached y at ss

With an always-on weak feedback inverter (0.15/0.4 um, later 0.15/1 um) the first cut (a
transmission-gate latch) held y at 0.38 V against a high input node at 0.89 V and drew 18 uA
(operating point, ss 1.08 V 85 C); it never captured a falling d. Cause: the feedback NMOS against
the input inverter's PMOS in series with the transmission gate is a ratio that ss loses. Fix: the
feedback was clocked by g and a local gb. The present cell has no such ratio while it holds: the
writes are off and the keeper alone drives y, yb.

## Failure 2: a long-channel input inverter drifted at sf and fs

In the transmission-gate latch the input inverter's lengths set the aperture (P 0.4/0.23 um,
N 0.15/0.30 um); it matched the fine latch at tt, ss and ff but was 28 ps late at sf and 17 ps early
at fs. Cause: a CMOS inverter's rising output rides on the PMOS and its falling output on the NMOS,
while the fine latch decides through NMOS devices against PMOS pull-ups; the two scale differently
with the process skew. Fix: the present cell, whose writes and keeper are the fine latch's kind.

## Failure 3: a longer input NMOS and a stronger keeper moved the wrong way

With the present cell at minimum inverters the jlatch is slower than the fine latch at the slow-N
corners (`jap_rise_ps` -22.9 at ss, -35.8 at sf). A trial with MAN at L = 0.2 um and the keeper at
L = 0.13 um made it slower still: -56.9 and -27.1 ps at ss, -10.0 and +0.1 ps at ff (runs
`h2b_latch_ss`, `h2b_latch_ff` of that trial, since overwritten). Cause: a negative `jap` means the
jlatch needs its input earlier, and both changes slow its write. The trial was reverted.

## Present figures

`jap_*` is the jlatch's aperture (d crossing half supply) less the fine latch's (pair crossing zero
difference), for a rising and a falling input; the window is +-0.5 ring state.

| corner | jap_rise_ps | jap_fall_ps | window | status |
|---|---|---|---|---|
| tt 1.20 V 27 C | -5.4 | +4.1 | +-13 | met |
| ss 1.08 V 85 C | -22.9 | -1.7 | +-21.5 | unmet |
| ff 1.32 V -40 C | -3.1 | +3.4 | +-8.5 | met |
| sf 1.08 V -40 C | -35.8 | -14.6 | +-16 | unmet |
| fs 1.08 V 85 C | +6.5 | +10.9 | +-16 | met |

Unmet at sf (rising d, 20 ps beyond the window) and at ss (rising d, 1.4 ps beyond). The rising d
is the slow case at every corner: db falls on a 0.15 um NMOS, then x rises and turns on the y-side
write against a long (0.2 um) keeper PMOS; at slow NMOS that chain loses more than the fine latch's
front end does. Lever for the next cut: a faster falling db and y (MAN and MWp wider, the keeper
PMOS no longer than the fine latch's 0.13 um would make the falling case faster too, so the two
must be moved together), with sf and ss as the corners to check first.
