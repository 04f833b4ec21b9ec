.. =====================================================================
.. design_review.rst : review findings against the plan and their tests
.. =====================================================================

Design review
=============

The plan was reviewed twice against the specification before circuit work: a first round (R1 to R13)
and a second reading of the plan (C1 to C5). The first whole-circuit cut was then reviewed by reading its
netlists, logic and benches and by short runs at tt, ff and sf (W1 to W18). Each finding below was worked as a concrete failing case, the
plan was changed, and the test or run named in the last column covers it. "Exists" says whether that
test or run is in the project now.

First round
-----------

The table lists each finding with its severity, its fix and its coverage.

+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| ID  | Failing case                                 | Severity | Fix                                          | Test or run                                | Exists  |
+=====+==============================================+==========+==============================================+============================================+=========+
| R1  | The ring's reset state drew current or did   | high     | Snapshot of Johnson state 4: a rail is held  | ``standby`` prints every ring node with    | yes     |
|     | not hold; buffer rails floated.              |          | high only where its pull-downs are off, the  | the current; ``ring`` wakes after 10 us    |         |
|     |                                              |          | wavefront stages held low; the same reset    | asleep at every corner and temperature     |         |
|     |                                              |          | pair on every rail; loads on before release. | (``startup``).                             |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R2  | Sleep froze a cycle count across the ring's  | high     | No cycle count in the IP; TS_VALID a fixed   | ``tdc``: two wakes, sleep of 33.7 ns, HIT  | yes     |
|     | restart; runt clocks; phantom stamp from a   |          | L = 20 cycles after edge k; asynchronous     | high at EN, a hit before READY; logic      |         |
|     | HIT high at EN.                              |          | reset by EN; calibration after each hit.     | bench wakes.                               |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R3  | The fraction wrapped for a hit within one    | high     | TS_OFFSET is t_k - t_hit as one unsigned     | Logic bench hits within 1 LSB of an edge;  | yes     |
|     | LSB of a reference edge.                     |          | rounded number.                              | ``tdc`` hits 12 ps after and 20 ps before  |         |
|     |                                              |          |                                              | an edge.                                   |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R4  | Power-down could not see VDDD; floating core | medium   | REFCLK reaches the logic only through the    | ``standby`` (pd_ua = VDDA transient +      | yes     |
|     | nets into logic inputs.                      |          | gated receiver; core-to-logic nets clamped;  | Liberty leakage, and the latch outputs     |         |
|     |                                              |          | pd_ua counts both supplies.                  | asleep, row ``pd_clamp``); the planted     |         |
|     |                                              |          |                                              | unclamped latch output fails ``pd_clamp``. |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R5  | Hits unarmed, in the dead time or at re-arm  | high     | Every HIT edge counted (Gray counter in the  | ``tdc`` 1 ns pulses before READY and in    | yes     |
|     | went unseen or were stamped stale.           |          | logic, see C5); unstamped edges add to MISS. | the dead time; logic bench.                |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R6  | The dual-phase coarse rule had almost no     | high     | Johnson latches in each bank; windows        | Logic bench over LSB 20 to 45 ps and       | yes     |
|     | margin.                                      |          | centred +-4.5 states from each change.       | lambda 1.5 to 3.5; ``tdc`` at ss and ff.   |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R7  | Counts wrapped at a modulus that is no power | medium   | N = 8C + J in plain binary; differences      | Logic bench with counters started near     | yes     |
|     | of two.                                      |          | taken modulo 2^(n+3).                        | their wrap.                                |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R8  | The model would have come from schematic     | medium   | dcell and dbuf drawn as cells; the model     | ``model`` bench at every corner            | partly  |
|     | cells.                                       |          | characterises the extracted cells.           | (``model_lsb``, ``ssp``) on the schematic  |         |
|     |                                              |          |                                              | cells; on extracted cells once the redrawn |         |
|     |                                              |          |                                              | core meets its LSB.                        |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R9  | The extraction allowance read the reference  | high     | Schematic target 32 ps at the slowest        | ``ring_core`` (DRC, LVS, bare-core LSB)    | yes     |
|     | backwards.                                   |          | corner; measure the extraction ratio first.  | and the ring bench with the extracted core |         |
|     |                                              |          |                                              | at ss and tt: 63.6 ps at ss, missed        |         |
|     |                                              |          |                                              | (notes, ring layout extraction).           |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R10 | The timestamp error budget missed terms.     | medium   | ToA to the nearer sample, matched paths,     | ``tdc`` at every corner; the model's       | yes     |
|     |                                              |          | rounding in the output.                      | timestamp error over every hit phase       |         |
|     |                                              |          |                                              | (``model.ts_err_max_lsb``).                |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R11 | Calibration and ToA ran with different ring  | medium   | Bank A closed from the hit to the end of     | ``ring`` prints held_shift_ppm, bank A     | yes     |
|     | loads.                                       |          | calibration; latch load independent of g.    | held against open, at every corner.        |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R12 | Active power could not see the logic.        | high     | power_mw = analog on transistors + the       | ``tdc`` prints analog, logic and total.    | yes     |
|     |                                              |          | synthesised logic by Liberty with the run's  |                                            |         |
|     |                                              |          | own activity.                                |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| R13 | One whole-circuit corner took as long as     | medium   | M = 8, dead time <= 12 cycles, 8 hits in two | Wall times in the README.                  | yes     |
|     | CI's aim.                                    |          | wakes per corner in CI.                      |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+

Second reading
--------------

The second reading found five cases in the plan. Each is listed with its disposition.

+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| ID  | Failing case                                 | Severity | Fix                                          | Test or run                                | Exists  |
+=====+==============================================+==========+==============================================+============================================+=========+
| C1  | Nothing captured the coarse count at the     | high     | Both coarse counts are captured on each      | Logic bench (hits near counter changes);   | yes     |
|     | hit: it ran on 1 to 3 counts before the      |          | bank's closing gate edge (ga, gb) and chosen | ``tdc``.                                   |         |
|     | logic read bank A.                           |          | from J.                                      |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| C2  | A hit at re-arm got a stamp from a stale or  | high     | Any edge seen within the synchroniser        | Logic bench re-arm cases; no transistor    | partly  |
|     | unsettled sample.                            |          | latency plus one cycle of re-arming counts   | case yet.                                  |         |
|     |                                              |          | as MISS, then the bank is re-armed.          |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| C3  | The timestamp budget left out the mismatch   | medium   | Timestamp error to be computed from the      | Mismatch runs of ``tdc`` or the model over | no      |
|     | that the DNL budget allows (1.72 LSB).       |          | state boundaries of the mismatch runs and    | every phase (not built).                   |         |
|     |                                              |          | held to 1.5 LSB.                             |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| C4  | Eight fixed hit phases miss a path offset    | high     | ``tdc`` reports the larger of the raw error  | ``tdc`` (residual taken from the ring's    | yes     |
|     | that only shows at rare phases.              |          | and its non-quantisation part plus 1 LSB.    | continuous state at each bank's closing).  |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| C5  | A one-bit hit flag could not record a second | high     | A Gray-coded counter of HIT edges in the     | Logic bench (several edges while armed);   | yes     |
|     | hit, so MISS undercounted.                   |          | logic, reset only while EN is low, replaces  | ``tdc`` MISS count per wake.               |         |
|     |                                              |          | the flag; unstamped edges add to MISS.       |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+

Review of the first whole-circuit cut
-------------------------------------

The third table lists each finding on the first whole-circuit cut with its fix and coverage.

+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| ID  | Failing case                                 | Severity | Fix                                          | Test or run                                | Exists  |
+=====+==============================================+==========+==============================================+============================================+=========+
| W1  | The coarse windows sat where the Johnson     | high     | Logic windows placed from the measured jp    | ``ring`` prints both zones and             | yes     |
|     | bits change (lag 13 to 16.6 states, not 1.5  |          | and jl zones (parameters in tenths of a      | ``coarse_margin_states`` (row              |         |
|     | to 3.5).                                     |          | state); TSPC and clock paths narrowed the    | ``coarse_margin``); ``prescaler`` bench;   |         |
|     |                                              |          | zones to under 1.3 states.                   | logic bench with separate zones.           |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W2  | One whole-circuit corner cost over two hours | high     | Pseudo-NMOS latches, 12-device Johnson       | CPU time of each ``tdc`` run in the        | yes     |
|     | (1532 devices, 620 ns).                      |          | latches, tap loads; the bench length follows | README.                                    |         |
|     |                                              |          | the logic's timing; ``xtrtol=7`` keeps the   |                                            |         |
|     |                                              |          | analog time step of the other benches.       |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W3  | The sampling latches were static CMOS, not   | medium   | Pseudo-NMOS latch with one pair of           | ``latch`` bench (aperture, tracking,       | yes     |
|     | pseudo-NMOS.                                 |          | long-channel loads gated by pd; static       | current, clamp); ``ring``, ``tdc``.        |         |
|     |                                              |          | Johnson latch.                               |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W4  | The timestamp measurement trusted CAL and    | high     | CAL checked against the ring's own state     | ``tests/test_tdc_post.py`` (CAL one ring   | yes     |
|     | matched stamps to the nearest HIT edge.      |          | count; every held bank sample decoded        | cycle off, a stamp of another hit, a wrong |         |
|     |                                              |          | against the ring; stamps matched to the      | bank sample).                              |         |
|     |                                              |          | bench's marked hits in order.                |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W5  | Bank B reopened on the edge that captures    | high     | openb from the logic after the capture edge. | ``tdc`` prints ``bankb_reopen_ns``.        | yes     |
|     | it.                                          |          |                                              |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W6  | Core-level wires carried no load.            | medium   | cparasitic on pd, rst, rstb, ga, gb, the     | ``ring``, ``tdc``.                         | yes     |
|     |                                              |          | Johnson bits and every logic input, each     |                                            |         |
|     |                                              |          | estimate stated in the netlist.              |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W7  | The ring started before its reset was        | medium   | pd and rst fall together in the enable       | ``ring`` prints the rails at release and   | yes     |
|     | released.                                    |          | buffer.                                      | the first states.                          |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W8  | The logic was larger, deeper and slower than | high     | Calibration in frames, edge encoder, L and   | Logic bench; ``tdc``; the stock flow's     | partly  |
|     | the job (L = 20).                            |          | dead time shortened.                         | rows (``flow`` bench, routed, slow and     |         |
|     |                                              |          |                                              | fast, 5% derate); size and power over      |         |
|     |                                              |          |                                              | budget.                                    |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W9  | CI ran 46 minutes.                           | medium   | Lean core and a 10 ns awake window in        | CI times in the README.                    | yes     |
|     |                                              |          | ``ring``.                                    |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W10 | The extracted ring may miss 50 ps at ss.     | high     | Ring core drawn first and its extraction     | Extraction ratio at ss and tt measured     | partly  |
|     |                                              |          | ratio measured.                              | (1.54, notes, ring layout extraction);     |         |
|     |                                              |          |                                              | ``lsb`` on the extracted ring waits for a  |         |
|     |                                              |          |                                              | redrawn core.                              |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W11 | A new user's first command failed (no        | medium   | ``make test`` installs requirements.txt;     | Both commands in a fresh clone with an     | yes     |
|     | pytest; main job over its bound).            |          | ``make tdc`` runs one corner.                | empty HOME.                                |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W12 | Power-down was measured without a prior      | medium   | ``standby`` wakes, stamps one hit, then      | ``standby``.                               | yes     |
|     | wake.                                        |          | sleeps.                                      |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W13 | One fixed window had almost no room.         | high     | Zones narrowed and their gaps balanced by    | Rows ``coarse_margin`` and                 | yes     |
|     |                                              |          | the copy clock's trim; margin a gated row.   | ``coarse_margin_mismatch``; sf and ff      |         |
|     |                                              |          |                                              | mismatch outside CI (``make                |         |
|     |                                              |          |                                              | ring-mismatch``).                          |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W14 | L <= 12 could not be met with calibration    | high     | Calibration in frames of eight reference     | Logic bench (frames across the wrap, a hit | yes     |
|     | after the hit.                               |          | cycles; a stamp uses the last frame          | in the first cycle after READY); ``tdc``.  |         |
|     |                                              |          | completed before its edge.                   |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W15 | The bench could not fit 300 ns or 25 CPU     | medium   | Two runs of four hits each (``wake`` = 1,    | CPU time of each ``tdc`` run at ff in the  | yes     |
|     | minutes at ff.                               |          | 2).                                          | README.                                    |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W16 | The power plan broke 7 mW.                   | high     | Long-channel latch loads (0.29 mW for 18),   | ``tdc`` prints analog, logic and total     | yes     |
|     |                                              |          | leaner logic.                                | power.                                     |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W17 | Reopen after capture had no edge to come     | high     | Margins bounded both ways, printed.          | ``tdc`` prints ``bankb_reopen_ns`` and     | yes     |
|     | from.                                        |          |                                              | ``bankb_open_ns``.                         |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W18 | The core had no operating point in some      | medium   | Every node behind a pd header held by a      | ``make ring-mismatch``: every sf sample    | partly  |
|     | mismatch samples at ff.                      |          | device on pd (latch, tap, tap load, TSPC,    | and 19 of 20 ff samples reach an operating |         |
|     |                                              |          | enable buffer).                              | point (``docs/records``).                  |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
| W19 | REFCLK's duty cycle was unstated; at ss a    | medium   | Datasheet states a 50 % duty cycle.          | None; benches run REFCLK at 50 %.          | no      |
|     | longer high time cut bank B's reopening and  |          |                                              |                                            |         |
|     | a stamp came one ring period off.            |          |                                              |                                            |         |
+-----+----------------------------------------------+----------+----------------------------------------------+--------------------------------------------+---------+
