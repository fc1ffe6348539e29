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
