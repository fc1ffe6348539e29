# Run times

Wall times on the 8-core development machine, 2026-12-20, from the commit that adds the trip-point modulator and the bias generator (`make clean` first each time). The 2-core column is one run of `.ci/run` on a clean clone under `taskset -c 0,1`, where `make` starts two ngspice workers, and its steps are read from the times of the files each step writes last.

| Command | 8 cores | 2 cores | Budget |
|---|---|---|---|
| `make` (bias, TPM and comparator sizing at 10 corners, netlists, tiling, check with 30 mismatch samples) | 5 min 56 s | 11 min 25 s, package install included | 10 min on 8 cores |
| `make check` alone (the mismatch draw is nearly all of it) | 2 min 15 s | | |
| `make test` | 1 min 34 s | 1 min 6 s | 5 min |
| `signoff run signoff/bias.toml` | 22 s | 23 s | 5 min |
| `signoff run signoff/ldo.toml` | 9 min 30 s | 23 min 9 s | 35 min on 8 cores |
| `.ci/run` on a clean clone, empty HOME | 17 min 18 s | 36 min 4 s | 60 min |

Within `make`, the power unit takes 3 s, the bias sizing 26 s, the replica and split of the TPM 11 s, the comparator bisection 82 s, and the range check of Q with the trips bench at every corner 71 s. The trips bench is the costly deck. It places each of four code states by a 12-step search of Q, one operating point of the whole quantizer for each step, and sweeps VOUT in 4 mV steps from 0.65 to 0.95 V. At tt on the schematic netlists, 2 mV steps over 0.6 to 1.0 V moved no trip point by more than 19 uV and took 40 % longer. One run takes 20 to 30 s of one core, and the mismatch draw runs it 30 times.

Three changes keep the trips bench within bounds. Every deck sets `.option klu`, which halved a run at ss_cold (70 s to 29 s, the same codes and steps to 0.1 uV). The sizing decks replace each set of parallel leaves by one device with a multiplier, which gives the same trip point to 0.01 mV without mismatch (test `tpm-6.1`) and made a comparator pair deck about eight times faster. And the trips bench switches the bias generator off after reading its IB_TPM output, because with the generator on, every operating point of the search went through gmin stepping.

Inside the sign-off run of the LDO, the faults check is the slowest part. The fault swap_cmp12_invariant rebuilds the sizing with `make size` on the patched copy and runs `make check` on it and on a clean copy, so it costs more than one `make` on its own. The spec check runs the trips bench on the extracted quantizer at the three corners and at 30 mismatch samples. On 2 cores the spec check took 450 s and the faults check 938 s of the 23 minutes.

Sign-off sets OMP_NUM_THREADS to 1 for the commands it runs, and `nproc` honours that variable. The Makefile counts workers with that variable removed, so the fault builds get every core the job may use.

## The fast loop

Measured on 2026-12-21 with the drivers, the output capacitor and the cell `fast_loop`:

| Command | 8 cores |
|---|---|
| `signoff run signoff/ldo.toml` (drc 67 s, lvs 13 s, pex 53 s, spec 759 s, faults 616 s) | 22 min 56 s, 117 min 53 s of CPU |
| `signoff run signoff/bias.toml` | 24 s |

The droop and overshoot runs were timed apart from sign-off, on the decks that sign-off wrote (extracted fast_loop with resistance), with `/usr/bin/time`, all six started at once on the 8-core machine:

| Run | Wall (s) | CPU (s) | Budget (core-minutes) |
|---|---|---|---|
| droop, tt | 141 | 134 | 3 |
| droop, ff_hot | 148 | 141 | 3 |
| droop, ss_cold | 608 | 552 | 3 |
| overshoot, tt | 135 | 128 | 3 |
| overshoot, ff_hot | 150 | 143 | 3 |
| overshoot, ss_cold | stopped after 598 s of CPU at 36 of 56 ns | | 3 |

The runs at tt and ff_hot meet the budget. Those at ss_cold do not. Part of their time was spent while `.ci/run` loaded every core, and an earlier version of the droop deck took 161 s alone at ss_cold, but the overshoot run at ss_cold would exceed the budget on any load. After the step at ss_cold, VOUT wanders with the units toggling, which forces short time steps, and the deck carries the second quantizer in every step. Both benches must be made shorter, and that is not done yet. They were not timed under `taskset` on 2 cores.

The spec check grew from about 2.5 minutes to 12.7 minutes. It now runs the droop and overshoot benches at three corners beside the 33 runs of the trips bench, and the trips bench carries the drivers. The faults check grew from 401 s to 616 s, because its `make size` now also sizes the drivers and the pull-down current. At 118 minutes of CPU for the sign-off of the LDO alone, `.ci/run` on 2 cores would take about an hour; it was not run on 2 cores for this change.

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

These are ngspice's defaults. We write them out so that no `.spiceinit` can change them. We keep the adaptive stepping because many bias decks reach their operating point through it. Thirteen decks of a sizing run (bias, startup, power, comparator, TPM, trips and mismatch), rerun with the line added, printed the same values to the last digit. The adaptive stepping gives up when its step factor falls below a fixed limit, so it is bounded by count, though not by a number in the deck.

In a transient, a time point that fails itl4 cuts the step by 8, and ngspice gives up with "Timestep too small" once the step falls below 1e-11 of tmax. The runner fails the run on that line (test `ngspice-2.7` with `tests/cases/deck_no_converge.sp`). ngspice 45 ignores itl5 and warns that it is unsupported, and it has no option that bounds the number of time points. The startup bench therefore sets `stop after 10000` in its control block, which is ten times the 1000 points that its 5 ns tmax gives over 5 us. The droop and overshoot benches set `stop after 6000`, against about 600 points at tt and up to 1300 at ss_cold, and the transient decks of the driver and comparator-speed sizing set 5000, 10000 and 30000, about ten times what a run takes. When the count is reached, ngspice interrupts the analysis and carries on with a partial plot, so the runner fails any run whose log shows the interruption (test `ngspice-2.14`). Operating points and DC sweeps have a fixed number of points and need no such count.

One thing is left unbounded. A loop in a `.control` block runs no analysis, so no ngspice count stops it, and the runner has no timer. For this reason the benches and the sizing decks loop only with `foreach` over fixed lists.

## The DB controller, replicas and window

Measured on 2026-12-21 on the 8-core machine, with the window of the spec case at 783.7 to 789.1 mV.

| Command | Wall | CPU |
|---|---|---|
| `make check` (trips bench over 30 samples at tt, window deck over 30 samples and the nominal run at 10 corners) | 5 min 30 s | 39 min 56 s |
| `make mixed` (DB loop at tt through d_cosim, and the window search) | | 84.9 s of ngspice analysis in the loop deck |
| `tclsh tests/all.tcl -file rtl.test` (Icarus testbench, eight cases) | 2 s | |
| drc, lvs and pex of `db_replicas` alone (a scratch configuration with its leaves) | 12.7 s | |
| `signoff run signoff/ldo.toml` (spec 1726 s; faults stopped early on a patch that no longer applied where it should) | 33 min 57 s | 92 min 13 s |

The window deck takes about 4.5 s of one core per run and runs 310 times, so it adds about 24 core-minutes to `make check`. That puts `make` well past the plan's 30 core-minutes for make. Each run holds about 400 devices with mismatch and sweeps VOUT over two spans of 107 and 125 points. The deck leaves out the bias generator, whose operating point took 27 s in a first version, keeps only the first stage of each driver, groups the parallel enable switches, and the samples take Q from the nominal run of their corner instead of searching it, which took about 2.5 s off each run. A coarser sweep step was not tried, because at 1 mV the sweep already reads up to 0.13 mV off a bisection (test window-5.1 allows 0.25 mV).

That sign-off run shared the machine with `make check`, `make test` and other runs, so its spec time (1726 s against 759 s before) is not a clean figure. The fault swap_cmp12_invariant runs `make check` on a patched copy and on a clean one, so the window deck adds about 48 core-minutes to sign-off's faults check as well.

`.ci/run` on a clean clone of f16b98f with shared/ beside it and an empty HOME, on the otherwise idle 8-core machine, took 28 min 27 s and 162 CPU-minutes. Inside it, `make check` ended about 5 minutes after `make size` and the tiling, `make mixed` took 44.2 s of ngspice analysis, and the sign-off run of the LDO spent 406 s in spec and 710 s in faults. It was not run on 2 cores; at 162 CPU-minutes it would take well over the 60 minutes that the plan allows there.
