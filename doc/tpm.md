# Trip-point modulator

The trip-point modulator (TPM) makes VTB, the gate voltage of every sense PMOS in the quantizer, and so sets where the four trip points sit. It is a replica of one comparator whose sense devices have their source and n-well on VAREF instead of VOUT, with gate and drain tied together on VTB. Its pull-down is the comparators' own pull-down (four cmp_n leaves at VTBN), so at VOUT = VAREF a comparator of the same sense width would trip exactly. A 12-bit code Q switches more sense legs in parallel with the replica. More width carries the same pull-down current at a smaller VSG, so VTB rises and every trip point rises with it, one for one, because the comparators' sense devices also have their source and well on their supply.

The TPM sits inside the quantizer cell, in the rows above the four comparators. VTBN is made there too: the bias generator's IB_TPM output flows into a diode of two cmp_n leaves, and every pull-down of four leaves in the quantizer mirrors twice that current.

## Circuit

| Part | Leaves | Connection |
|---|---|---|
| replica | `tpm_base` cmp_p | source VAREF, gate and drain VTB |
| replica pull-down | `tpm_pulldown` cmp_n | VTB to VSS, gate VTBN |
| VTBN diode | `tpm_diode` cmp_n | diode on VTBN, fed by IB_TPM |
| bit legs | per bit of Q, a number of tpm_fine or tpm_leg | VAREF to VTB while Qi is high |

Each leg leaf is a sense PMOS (gate VTB, source and n-well on VAREF) in series with an NMOS switch (W = 0.5 um, L = 0.13 um) on the drain side, gated by its bit of Q at VIN logic levels. With the switch on the drain side the leg's source and gate are exactly those of the replica, and a leg that is off simply floats up to VAREF. The coarse leg `tpm_leg` has a PMOS of W = 0.5 um, L = 2 um, and the fine leg `tpm_fine` one of W = 0.5 um, L = 80 um.

## Why two kinds of leg

The whole range of Q is a few tens of cmp_p widths, so the least significant bit would be a few nanometres of width. Weights that small can only come from long channels, and a binary ladder built from two kinds of device is only monotonic if the lower group never outweighs one device of the upper group. We measured the current ratio of candidate legs at the replica's VTB over every corner and over the range of Q:

| Coarse leg | Fine leg | Ratio over corners and Q |
|---|---|---|
| W 0.5 L 1 | W 0.15 L 8 | 13 to 32 |
| W 0.5 L 1 | W 0.5 L 40 | 29 to 40 |
| W 0.5 L 2 | W 0.5 L 80 | 35 to 40 |

Narrow fine legs track the coarse leg badly over corners, and a coarse leg of L = 1 um moves against a long one as VTB rises (its drain-induced barrier lowering grows in weak inversion). At L = 2 um against 80 um the ratio stays within about 12 %. That spread is what makes the ladder segmented: the low bits are 1, 2, 4, 8 and 16 fine legs, and the high bits are 1, 2, 4 ... 64 coarse legs.

## Sizing

The TPM is sized in two parts, at every corner of the spec dict and with the bias generator's IB_TPM current of that corner.

1. Before the comparators, `::capstan::tpm::size` gives the replica the largest number of cmp_p leaves for which CMP0 (12 sense leaves, fixed) in code state 0 at Q = 0 trips at least 10 mV below the window centre at every corner. The other comparators draw no DC current from VTB, so their sizes do not matter here.
2. Still before the comparators, the ratio of one coarse leg to one fine leg is simulated at Q = 0, 2047 and 4095 at every corner. The number of fine bits is the largest for which all fine bits together stay 5 % below one coarse leg at the least ratio. Every higher bit is a power of two of coarse legs. The comparator decks then place VTB through this TPM by a search of Q.
3. After the comparators, `::capstan::tpm::check_range` runs a range deck at every corner. It checks that VTB rises across each carry of the binary code (Q = 2^i - 1 to 2^i), that CMP0 at Q = 0 in code state 0 trips at least 10 mV below the window centre, and that CMP3 in code state 3 at Q = 4095 trips at least 10 mV above it. Any failure stops the tool.

These decks, like the comparator pair decks, replace each set of parallel leaves by one device with a multiplier. Without mismatch that is exact (test `tpm-6.1` finds the same trip point to 0.01 mV) and about ten times faster. The trips bench and the mismatch draw keep every leaf.

Code states 0 to 3 are all required at every corner, which covers loads up to three units plus the assist even at the fast corners. The range is far larger than any corner needs, because the coarse leg is the smallest device that still matches the fine legs over corners.

## Trips bench

`benches/trips.sp` drives Q0 to Q11 from sources and places each code state's toggling comparator by a binary search in its control block. From the most significant bit down, it sets a bit, runs an operating point with VOUT at the window centre, and keeps the bit while the gate of unit k, behind its driver, is still high, that is, while the effective trip point of CMPk still lies below the centre. It then sweeps VOUT as before. The bench also instantiates the bias generator. Its first operating point reads the IB_TPM output into a copy of the TPM's VTBN diode, and a current source then carries that current into VTBN while the generator is switched off, so the pull-down current at each corner (and in each mismatch sample) is the bias generator's own. Left on, the generator sent every operating point of the search through gmin stepping, which doubled the run time. The tool runs the same bench on the schematic netlists, and sign-off on the extracted ones. On the extracted netlists at ss_cold, in the sign-off run of 2026-12-20, the first operating point, with the generator on, failed gmin and source stepping and converged only by ngspice's transient fallback, which sign-off notes. The IB_TPM current it read there (2.555 uA) lies within 1.2 % of the schematic value of the sizing step (2.525 uA), so the generator was found in its running state, not in its zero-current one. The sizing decks, which hold no bias generator, take its IB_TPM current at each corner from the bias sizing step instead.

## Q range table

The tool writes the table to `build/ldo/tpm.txt`. A shift is a trip point less the window centre, 786.4 mV for the spec case (the mean of vdref_l and vdref_h). The LSB effects are CMP0's trip-point moves from fine DC sweeps, the carry is VTB's jump at the carry from the fine legs to the first coarse leg, and Q0 to Q3 are the codes that the trips bench found for code states 0 to 3.

From `make` on fd59ec6 on 2026-12-22 with tests/cases/ldo.tcl (schematic), with the pull-down current of five mirror units:

| Corner | Shift at Q = 0 (mV) | Shift at Q = 4095 (mV) | Carry jump of VTB (mV) | Largest LSB (mV) | Smallest LSB (mV) | Q, state 0 | Q, state 1 | Q, state 2 | Q, state 3 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -23.00 | 104.21 | 1.554 | 0.185 | 0.009 | 86 | 177 | 314 | 447 |
| ss_cold | -10.40 | 82.34 | 1.075 | 0.138 | 0.007 | 44 | 127 | 246 | 360 |
| ff_hot | -40.67 | 137.96 | 2.290 | 0.239 | 0.014 | 95 | 204 | 359 | 511 |
| ss_hot | -26.93 | 129.51 | 1.765 | 0.195 | 0.013 | 95 | 201 | 353 | 507 |
| ff_cold | -18.34 | 88.59 | 1.261 | 0.162 | 0.009 | 63 | 151 | 274 | 394 |
| ff_hot_low | -40.62 | 136.52 | 2.282 | 0.240 | 0.013 | 127 | 231 | 385 | 543 |
| sf | -24.25 | 103.23 | 1.560 | 0.186 | 0.010 | 83 | 173 | 309 | 443 |
| fs | -21.73 | 105.03 | 1.546 | 0.184 | 0.009 | 89 | 181 | 319 | 447 |
| ss_passive | -20.33 | 107.30 | 1.541 | 0.180 | 0.010 | 72 | 163 | 300 | 434 |
| ff_passive | -24.94 | 101.13 | 1.539 | 0.184 | 0.009 | 95 | 191 | 322 | 458 |

The replica has 8 cmp_p leaves, five fine bits and seven coarse bits. One coarse leg carries at least 36.0 fine legs (ff_cold), so the 31 fine legs of bits 0 to 4 reach at most 0.860 of one coarse leg. Every corner needs codes between 44 (ss_cold, state 0) and 543 (ff_hot_low, state 3). At the top the range of Q reaches far past that, but at the bottom CMP0 at Q = 0 trips only 10.40 mV below the centre at ss_cold, 0.40 mV more than the range check asks for. The largest LSB effect is 0.240 mV (ff_hot_low, at Q = 0), and VTB's own move from an operating point is 0.237 mV there, which `tests/tpm.test` compares at every corner.

The carry from bit 4 to bit 5 is monotonic but not even. Because the fine legs add up to less than one coarse leg, VTB jumps by 1.1 to 2.3 mV from Q = 31 to 32, several LSBs at once. The same step, in coarse legs, comes back wherever the five low bits roll over, and only the first roll-over is simulated. The jump is the price of keeping the ladder monotonic at every corner, and it is well inside the 5.4 mV window. A narrower window would need the fine legs matched more closely to the coarse leg.
