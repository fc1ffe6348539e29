# Run times

CI must end within 60 minutes on a machine of 2 cores, so the plan holds it to about 120 core-minutes. All times below are CPU time unless they say wall, measured on the 8-core development machine on 2026-12-21. CPU time hardly depends on what else the machine runs, while wall time does.

## Where the time goes

| Item | Budget (core-minutes) | Before (7793441) | After (2a9731d, 3e2bb59) |
|---|---|---|---|
| `make` (sizing, tiling, check with 30 samples) | 30 | 54.8 (this day, on a loaded machine) | 48.5 |
| `make test` (with `make droop`) | 5 | not timed | 3.0 |
| drc, lvs and pex of the LDO | 6 | in the 35.5 below | 2.4 |
| spec check of the LDO (trips, droop, overshoot) | 10 + 12 | 35.5 with drc, lvs and pex | 13.8 |
| faults check of the LDO | 15 | 92.7 | 9.3 |
| sign-off of the bias generator | 2 | not timed | 0.7 |
| `make mixed` | | not timed | 1.0 |
| `.ci/run` on 8 cores, in all | 116 | 198 | 75.6 |

The "before" column comes from `signoff run signoff/ldo.toml` on 7793441, run this day on a loaded machine (2034 s wall, 128.2 CPU-minutes), and from the clean-clone `.ci/run` of 7793441 of the day before's landing (48 min 49 s wall, 198 CPU-minutes). The sign-off run was sampled every 5 s for the CPU of its finished children, which splits it into the checks before the faults (35.5 CPU-minutes, of which the spec check took 724 s wall) and the faults check (92.7 CPU-minutes, 1308 s wall). drc, lvs and pex ran alongside the spec check there, so they are not split out. The "after" column comes from `signoff run signoff/ldo.toml --only CHECK` for each check on 2a9731d, pinned to cores 2 to 7 while the 2-core CI ran on cores 0 and 1, and from the CPU stamps that `.ci/run` prints after each step. The figures of `make`, `make test`, `make mixed`, the bias generator and the whole CI are the CPU stamps of `.ci/run` on 3e2bb59 on 8 cores. The `make` figure before is one run of `make` on 7793441 at the start of this day, which shared the machine with other runs.

Three changes did most of it:

- The droop and overshoot decks find IB_TPM, the unit current and Q on light circuits of their own and carry only the fast loop through the transient, and the step run ends 20 ns after the edge (`doc/fast_loop.md`). On the extraction of the before run, the former droop deck took 109 CPU-seconds at tt and the new one 25. At ss_cold the former deck took 552 in the timing of the previous landing, the new one 27.
- The operating points of the sign-off decks converge by Newton alone, but for the droop deck at ss_cold on one extraction (`doc/fast_loop.md`). On one extraction the nodesets alone took the trips bench at ss_cold from 69 to 31 CPU-seconds, with the same figures.
- The fault entries rebuild only what their patch touches (`doc/faults.md`). swap_cmp12_invariant ran `make size` and the full check on the patched and the clean copy, most of the 92.7 CPU-minutes of the faults check. It now runs `make netlist` and `make check SAMPLES=0`, 6.4 CPU-minutes.

## Sign-off items

Each spec run was run again on its own from the decks that `signoff run --only spec` wrote for 2a9731d, six at a time on cores 2 to 7, under `/usr/bin/time`. The fault entries were timed one at a time with a copy of `signoff/ldo.toml` that held only that entry.

| Item | Corner | CPU (s) | Wall (s) |
|---|---|---|---|
| drc, every cell | | 64 | 27 |
| lvs, every cell | | 34 | 12 |
| pex, every cell | | 43 | 21 |
| droop | tt | 25.2 | |
| droop | ss_cold | 27.0 | |
| droop | ff_hot | 23.8 | |
| overshoot | tt | 22.9 | |
| overshoot | ss_cold | 24.6 | |
| overshoot | ff_hot | 26.3 | |
| trips | tt | 22.9 | |
| trips | ss_cold | 27.0 | |
| trips | ff_hot | 21.5 | |
| trips, 30 samples | tt | 671 (17.9 to 29.7 a run) | |
| spec check in all (`--only spec`, less pex) | | 828 | 144 |
| fault cut_punit_spacing | | 157 | 74 |
| fault open_vo_strap | | 70 | 26 |
| fault corner_search_best | | 4 | 4 |
| fault swap_cmp12_invariant | | 385 | 80 |
| faults check in all (`--only faults`) | | 559 | 155 |

Since 2a9731d the trips bench is one circuit again, with the bias generator on through the run (`doc/fast_loop.md`), which adds about 8 CPU-seconds a run at tt in a run by hand. Every bench run stays far below its share of the budget. The trips bench takes 18 to 30 s a run and runs 33 times, which makes it the largest part of the spec check.

## make and make test

| Step | CPU | Wall on 6 cores |
|---|---|---|
| `make size` | 770 s | 166 s |
| `make layout` | 5 s | 5 s |
| `make check` | 2507 s | 432 s |
| `make mixed` (from the 8-core CI stamps) | 62 s | 50 s |
| `make droop` and `make test` (from the 8-core CI stamps) | 178 s | 153 s |

The three steps of `make` were run one after the other on 2a9731d, pinned to cores 2 to 7 with six workers. Their sum, 54.7 CPU-minutes, is above the 48.5 of the same steps inside the 8-core CI. The 2-core CI ran on the other two cores at the time.

`make check` spends most of its time in the window deck, which runs 310 times at about 4.5 s each (below), and in the trips bench over 30 samples at tt. `make` is therefore over its 30 core-minute line. The window deck is not made shorter in this change, because a coarser sweep would read the trip points less exactly than the invariant needs (see below).

## .ci/run

| Run | Cores | Wall | CPU |
|---|---|---|---|
| 3e2bb59 | 8 | 14 min 43 s | 75.6 CPU-minutes |
| 2a9731d, under `taskset -c 0,1` | 2 | 43 min 34 s | 82.9 CPU-minutes |
| 7793441, the landing before (clean clone, day before) | 8 | 48 min 49 s | 198 CPU-minutes |

In the 2-core run `make` ended at 1559 s (26 min), `make mixed` at 1635 s, the sign-off of the LDO at 2472 s, that of the bias generator at 2493 s and `make test` at 2615 s. The two commits differ only in the nodeset of the bias benches and in comments.

All three runs were made on a clean clone with `../shared` beside it and an empty HOME, and all three were green. The CPU column is the sum over every process of the run, from `/usr/bin/time`.

## Bounds by count

No step of capstan is stopped by a clock. A spec or a run that does not end stops at a count instead, so it stops at the same point on a slow machine as on a fast one, and it fails with one line that names its file.

The spec reader evaluates the spec file in a safe interpreter with a limit of 100,000 commands (`interp limit` of type `commands`). A spec dict takes a handful of commands. A spec that never returns fails with `spec: tests/cases/spec_loops.tcl: the spec did not finish within 100000 commands` (test `spec-2.26`). Tcl compiles a `while` or `for` loop with an empty body into a jump that runs no command at all, so such a loop would never reach the limit. The spec interpreter therefore replaces both with procedures that run a few commands on every turn, and it hides `after`, `vwait` and `update`, which wait without running a command.

Every sizing deck (through the header in `capstan/decks.tcl`) and every bench under `benches/` sets these ngspice counts:

| Option | Value | Bounds |
|---|---|---|
| itl1 | 100 | Newton iterations of an operating point |
| itl2 | 50 | Newton iterations of each DC sweep point and of each gmin or source step |
| itl4 | 10 | Newton iterations of each transient time point |
| gminsteps | 1 | selects the adaptive gmin stepping |
| srcsteps | 1 | selects the adaptive source stepping |

These are ngspice's defaults. We write them out so that no `.spiceinit` can change them. We keep the adaptive stepping because many sizing decks reach their operating point through it. The sign-off decks need it no longer, but for the droop deck at ss_cold on one extraction: their operating points converge by Newton alone from the nodesets described in `doc/fast_loop.md`. Thirteen decks of a sizing run (bias, startup, power, comparator, TPM, trips and mismatch), rerun with the line added, printed the same values to the last digit. The adaptive stepping gives up when its step factor falls below a fixed limit, so it is bounded by count, though not by a number in the deck.

In a transient, a time point that fails itl4 cuts the step by 8, and ngspice gives up with "Timestep too small" once the step falls below 1e-11 of tmax. The runner fails the run on that line (test `ngspice-2.7` with `tests/cases/deck_no_converge.sp`). ngspice 45 ignores itl5 and warns that it is unsupported, and it has no option that bounds the number of time points. The startup bench therefore sets `stop after 10000` in its control block, which is ten times the 1000 points that its 5 ns tmax gives over 5 us. The droop and overshoot benches set `stop after 6000`, against 287 points of the step run at every sign-off corner, and the transient decks of the driver and comparator-speed sizing set 5000, 10000 and 30000, about ten times what a run takes. When the count is reached, ngspice interrupts the analysis and carries on with a partial plot, so the runner fails any run whose log shows the interruption (test `ngspice-2.14`). Operating points and DC sweeps have a fixed number of points and need no such count.

One thing is left unbounded. A loop in a `.control` block runs no analysis, so no ngspice count stops it, and the runner has no timer. For this reason the benches and the sizing decks loop only with `foreach` over fixed lists.

## The window deck

The window deck takes about 4.5 s of one core per run and runs 310 times, so it adds about 24 core-minutes to `make check`. Each run holds about 400 devices with mismatch and sweeps VOUT over two spans of 107 and 125 points. The deck leaves out the bias generator, whose operating point took 27 s in a first version, keeps only the first stage of each driver, groups the parallel enable switches, and the samples take Q from the nominal run of their corner instead of searching it, which took about 2.5 s off each run. A coarser sweep step was not tried, because at 1 mV the sweep already reads up to 0.13 mV off a bisection (test window-5.1 allows 0.25 mV).
