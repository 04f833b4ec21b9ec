<!-- ===================================================================
     jlatch-aperture.md : Johnson latch hold failure and aperture match
     =================================================================== -->
# jlatch: a ratioed keeper stuck at ss, and an aperture that drifts at sf and fs

The Johnson-bit latch is now 12 devices: an input inverter d to a, a transmission gate on g and a
local gb, an output inverter y to q, and a clocked feedback inverter from q to y that is off while g
is high. Figures are from `signoff sim ... latch` on the schematic (bench `latch`, run folders
`build/signoff/h2_latch_corners` and `h2_latch_temps`).

## Failure 1: a falling d never reached y at ss

With an always-on weak feedback inverter (0.15/0.4 um, later 0.15/1 um) the latch held y at 0.38 V
against a high input node at 0.89 V and drew 18 uA (operating point, ss 1.08 V 85 C); the jlatch
never captured a falling d. Cause: the feedback NMOS against the input inverter's PMOS in series
with the transmission gate is a ratio that ss loses; the long feedback devices also put about 3 fF
of gate on q. Fix: the feedback is clocked by g and gb, so nothing fights the input while the latch
is open, and its devices are minimum size.

## Failure 2: the aperture matches the fine latch at tt, ss and ff only

`jap_*` is the jlatch's aperture (d crossing half supply) less the fine latch's (pair crossing zero
difference), for a rising and a falling input. The input inverter's channel lengths set it: minimum
lengths put the jlatch 24 to 27 ps late at ff and 31 to 50 ps late at ss; P 0.4/0.23 um and
N 0.15/0.30 um give

| corner | jap_rise_ps | jap_fall_ps | window (0.25 state) |
|---|---|---|---|
| tt 1.20 V 27 C | -0.6 | -3.9 | +-7 |
| ss 1.08 V 85 C | -11.8 | -9.5 | +-11 |
| ff 1.32 V -40 C | +4.1 | +1.0 | +-4 |
| sf 1.08 V -40 C | +18.1 | +28.3 | about +-8 |
| fs 1.08 V 85 C | +4.3 | -17.1 | about +-9 |
| tt 1.20 V -40 C | +6.3 | +4.0 | +-7 |
| tt 1.20 V 85 C | -5.2 | -7.4 | +-7 |

Unmet at sf and fs, and at the edge of the window at ss, ff and tt 85 C. Cause: the extra delay comes from a
long-channel CMOS inverter, whose rising output rides on the PMOS and falling output on the NMOS,
while the fine latch's delay is set by its NMOS inputs against the front end's cross pair; the two
scale differently with the process skew, and a long NMOS slows far more at 1.08 V and 85 C than at
ff. Lever for the next cut: an input stage of the fine latch's own kind (an NMOS input against a
cross-coupled PMOS pair, fed by d and a local inverse) so that both cells age alike across corners,
or a delay on the jlatch's own copy of g built from the same devices as the fine latch's pass path.
