# Crossings outside CI

Sign-off runs each block at tt, ss_cold and ff_hot only. Before the corners of a block are called closed, its shortest benches run once, outside CI, at every corner of the spec dict, which holds the crossings that the ranges allow: slow and cold, fast and hot at 0.95 V (ff_hot_low), slow and hot, fast and cold, sf and fs, and the passives against the transistors (ss_passive has the slow transistors with low resistance and high capacitance, ff_passive the fast ones with high resistance and low capacitance). The results below are pasted from the command's output.

## bias

The dc bench (the shortest) and the startup bench of the bias generator ran on the netlist that sign-off extracts from the layout (wiring capacitance, no resistance), with the bench's ratio line taken from `build/ldo/sizes.tcl`. Every binding row holds at every corner. The commands, from the repository root after `make`, were:

    signoff extract signoff/bias.toml bias
    tclsh capstan/crossings.tcl tests/cases/ldo.tcl build/extracted/bias.spice -workers 4

Run on 2026-12-20:

| Corner | I_REF (uA) | IB_AMP (uA) | IB_TPM (uA) | IB_DBC (uA) | Mirror error (%) | VIN current (uA) | I_REF at 5 us (uA) | Settling (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 9.87 | 9.92 | 3.88 | 3.88 | 1.63 | 27.80 | 9.86 | 843.9 |
| ss_cold | 6.51 | 6.44 | 2.53 | 2.53 | 3.04 | 18.24 | 6.52 | 531.2 |
| ff_hot | 15.76 | 16.08 | 6.30 | 6.30 | 2.04 | 44.67 | 15.76 | 264.3 |
| ss_hot | 11.69 | 11.73 | 4.64 | 4.64 | 0.81 | 32.85 | 11.69 | 982.5 |
| ff_cold | 8.84 | 8.94 | 3.45 | 3.45 | 2.34 | 25.07 | 8.84 | 349.8 |
| ff_hot_low | 15.25 | 15.50 | 6.09 | 6.09 | 1.60 | 43.15 | 15.25 | 309.8 |
| sf | 9.88 | 9.93 | 3.89 | 3.89 | 1.50 | 27.88 | 9.89 | 779.4 |
| fs | 9.83 | 9.89 | 3.86 | 3.86 | 1.74 | 27.67 | 9.83 | 911.8 |
| ss_passive | 10.58 | 10.56 | 4.15 | 4.15 | 1.94 | 29.66 | 10.58 | 798.8 |
| ff_passive | 9.23 | 9.34 | 3.64 | 3.64 | 1.30 | 26.13 | 9.23 | 1092.3 |

The binding rows are I_REF within 5 to 25 uA, the worst mirror error at most 5 % and I_REF at least 5 uA 5 us after the ramp. The script judges them at every corner and printed "0 of 10 corners fail a binding row". Two stretch rows are missed, and neither gates sign-off. I_REF spreads from 6.51 to 15.76 uA against the 9 to 11 uA stretch row, because the constant-gm current rises with absolute temperature. Settling to 1 % takes 1092 ns at ff_passive against the 1000 ns stretch row (843.9 ns at tt after extraction, 590 ns on the schematic). The start-up transient at that corner was not studied further.
