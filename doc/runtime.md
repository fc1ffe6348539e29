# Run times

Wall times on the 8-core development machine, 2026-12-20, from the commit that adds the invariant check (`make clean` first each time). The 2-core lines ran the same commands under `taskset -c 0,1`, where `make` starts two ngspice workers.

| Command | 8 cores | 2 cores | Budget |
|---|---|---|---|
| `make` (sizing at 10 corners, netlists, tiling, check with 30 mismatch samples) | 1 min 49 s | 5 min 29 s | 10 min on 8 cores |
| `make check` alone (the mismatch draw is nearly all of it) | 31 s | | |
| `make test` | 22 s | 25 s | 5 min |
| `signoff run signoff/ldo.toml` | 3 min 31 s | 11 min 9 s | 35 min on 8 cores |
| `.ci/run` on a clean clone, empty HOME | 6 min 5 s | | 60 min |

The mismatch draw runs the trips bench 30 times at tt, about 7 s of one core each, and makes up most of `make check`. Most of the rest of `make` is the comparator bisection, about 40 rounds of DC sweeps at 10 corners. The trips bench steps its DC sweeps by 2 mV. In one run at tt on the schematic netlist, 0.25 mV steps moved no trip point by more than 5 uV and took four times as long.

Inside the sign-off run, the faults check is now the slowest part (170 s on 8 cores, 525 s on 2). The fault swap_cmp12_invariant rebuilds the sizing with `make size` on the patched copy and runs `make check` on it and on a clean copy, so it costs about one `make` on its own. The spec check takes 40 s on 8 cores and 143 s on 2. It runs the trips bench on the extracted quantizer at the three corners and at 30 mismatch samples. DRC of the six cells takes 16 s and 38 s.

Sign-off sets OMP_NUM_THREADS to 1 for the commands it runs, and `nproc` honours that variable. The Makefile counts workers with that variable removed, so the fault builds get every core the job may use. Before that change the same sign-off run took 13 min 9 s on 8 cores with one worker.
