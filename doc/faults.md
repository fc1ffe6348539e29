# Planted faults

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project and its build. A fault must turn a passing check into a failing one. Each entry rebuilds only what its patch touches and judges only the item that must fail. The swap and the halved C_O are planted on the sizes that the tool wrote (`build/ldo/sizes.tcl`), and `make netlist` writes the netlists and the trip points at the sizing corners again from them without sizing anything. Faults that wait for a bench or a block that does not exist yet stay listed in `signoff/pending`.

| Fault | Patch | Built with | Caught by | State |
|---|---|---|---|---|
| cut_punit_spacing | cut_punit_spacing.patch | nothing (a drawn leaf) | drc:punit_slice | in signoff/ldo.toml |
| open_vo_strap | open_vo_strap.patch | `make layout TILE=tile` | lvs:quantizer | in signoff/ldo.toml |
| corner_search_best | corner_search_best.patch | | tests/corners.test | in signoff/ldo.toml |
| swap_cmp12_invariant | swap_cmp12.patch | `make netlist` | `make check SAMPLES=0`, monotonic trip points | in signoff/ldo.toml |
| swap_cmp12_ripple | swap_cmp12.patch | `make netlist`, then the quantizer, fast_loop and ldo tiled again | spec:ripple | listed, waits for the steady bench |
| halve_co | halve_co.patch | `make netlist`, `make layout TILE="output_cap fast_loop"` | spec:droop | listed, waits for the droop row to pass on the clean fast loop |

## C_O halved

The patch halves the MIM unit count in the written sizes from 24 to 12. `make netlist` then writes 12 units into the netlist of `output_cap`, and the tiling of `output_cap` and `fast_loop` draws the smaller array, so the extracted fast loop loses half of its capacitance. Its entry would rebuild with those two steps and fail spec:droop. The spec dict is left alone, so the sizing is not part of the fault.

By hand, with the sized loop delay: VOUT starts at VAREF, 7 mV above CMP0's effective trip point (793 mV within the 4 mV step of the trips bench), and falls at dI / C_O until the first unit conducts. The comparator speed step sized CMP0 and its driver for a delay of 2.59 ns at ss_cold (`build/ldo/speed.txt`). Twelve units give 91.3 pF at cap_bcs, so VOUT falls at 8 mA / 91.3 pF = 87.7 mV/ns, and the droop is at least 7 mV + 87.7 mV/ns x 2.59 ns = 234 mV. With the full 182.5 pF the same sum gives 121 mV, against 139 mV in a schematic run of the droop bench, so the sum is not far below the simulation. The halved C_O thus exceeds 150 mV at ss_cold.

The entry is not in `signoff/ldo.toml` yet. Sign-off's faults check needs every fault to fail a check that passes without it, and the clean fast loop does not meet the droop row after extraction yet (184 mV at ss_cold in the sign-off run of 2026-12-21, see `doc/fast_loop.md`). The row capstan:faults:halve_co stays listed until the clean droop holds.

## CMP1 and CMP2 swapped

The patch swaps the sense leaf counts of CMP1 and CMP2 after sizing, so CMP1 gets 19 leaves and CMP2 gets 15. Every comparator has the same 4 pull-down leaves and one step leg, so this swaps their W_P/W_N ratios and nothing else. The table below is the trips bench on the patched netlist at every corner of `tests/cases/ldo.tcl` (schematic). As in the sizing run, the toggling comparator of each code state is placed at the window centre (793 mV) by VTB, so a value of 793.00 marks it.

In code states 0, 1, 3 and 4 the stronger device now sits at CMP1, and its trip point lies 11.7 to 19.0 mV below CMP2's instead of above it. In code state 2, where VOUT sits between CMP1 and CMP2 with the legs of CMP0 and CMP1 on, the two trip points end up within 0.8 to 1.3 mV of each other with CMP1 below. The step next to VAREF (the least over code states 1 to 3) falls from 21.50 to 32.77 mV on the clean netlist to -1.27 to -0.81 mV, and the smallest step from 10.62 mV (ff_cold) to -19.01 mV (ss_hot).

`make layout` and `make check` on the same patched copy reported the monotonic invariant failed, with its worst step of -19.02 mV at ss_hot (the check works from the table's values rounded to 0.01 mV, the bench's own figure is -19.01 mV) (code state 3, CMP1 to CMP2) and a smallest step between -17.38 and -12.90 mV in each of the 30 mismatch samples at tt. The check exits 1 because no row lists that invariant.

Whether the swap also breaks the ripple row depends on where the DB controller leaves Q at each load, which needs the steady bench. In every code state the thermometer order is broken: with VOUT between the two trip points, CMP1 reads above and CMP2 below, so unit 2 is on while unit 1 is off. The ripple entry stays listed until the steady bench can show it at 0.5, 5 and 9 mA.

The table comes from `make size` in a copy of the tree with the patch applied (`patch -p1 < tests/faults/swap_cmp12.patch`), run on 2026-12-20. That was before the trip-point modulator and the bias generator existed, with VTB and VTBN from the bench's own sources and 4 uA pull-downs, so the values differ from the present design. The patch now sits before the range check of Q, and sign-off's faults check catches it on the present design. It is `build/ldo/trips.txt` of that copy, with the last column added. Values are in mV.

| Corner | State | CMP0 | CMP1 | CMP2 | CMP3 | CMP1 - CMP2 |
|---|---|---|---|---|---|---|
| tt | 0 | 793.00 | 764.62 | 778.66 | 751.75 | -14.04 |
| tt | 1 | 836.78 | 793.00 | 807.06 | 780.12 | -14.06 |
| tt | 2 | 822.69 | 792.01 | 793.00 | 766.07 | -0.99 |
| tt | 3 | 849.70 | 818.97 | 834.15 | 793.00 | -15.18 |
| tt | 4 | 849.70 | 818.97 | 834.15 | 805.13 | -15.18 |
| ss_cold | 0 | 793.00 | 769.12 | 780.90 | 758.39 | -11.78 |
| ss_cold | 1 | 829.86 | 793.00 | 804.80 | 782.25 | -11.80 |
| ss_cold | 2 | 818.04 | 792.10 | 793.00 | 770.47 | -0.90 |
| ss_cold | 3 | 840.64 | 814.66 | 827.45 | 793.00 | -12.79 |
| ss_cold | 4 | 840.64 | 814.66 | 827.45 | 803.05 | -12.79 |
| ff_hot | 0 | 793.00 | 758.12 | 775.44 | 742.13 | -17.32 |
| ff_hot | 1 | 846.59 | 793.00 | 810.34 | 776.99 | -17.34 |
| ff_hot | 2 | 829.23 | 791.77 | 793.00 | 759.67 | -1.23 |
| ff_hot | 3 | 862.64 | 825.13 | 843.71 | 793.00 | -18.58 |
| ff_hot | 4 | 862.64 | 825.13 | 843.71 | 808.07 | -18.58 |
| ss_hot | 0 | 793.00 | 757.34 | 775.02 | 741.05 | -17.68 |
| ss_hot | 1 | 847.85 | 793.00 | 810.71 | 776.69 | -17.71 |
| ss_hot | 2 | 830.11 | 791.73 | 793.00 | 759.00 | -1.27 |
| ss_hot | 3 | 864.21 | 825.77 | 844.79 | 793.00 | -19.02 |
| ss_hot | 4 | 864.21 | 825.77 | 844.79 | 808.34 | -19.02 |
| ff_cold | 0 | 793.00 | 769.40 | 781.05 | 758.78 | -11.65 |
| ff_cold | 1 | 829.48 | 793.00 | 804.66 | 782.37 | -11.66 |
| ff_cold | 2 | 817.80 | 792.19 | 793.00 | 770.72 | -0.81 |
| ff_cold | 3 | 840.15 | 814.49 | 827.13 | 793.00 | -12.64 |
| ff_cold | 4 | 840.15 | 814.49 | 827.13 | 803.01 | -12.64 |
| ff_hot_low | 0 | 793.00 | 758.12 | 775.44 | 742.13 | -17.32 |
| ff_hot_low | 1 | 846.56 | 793.00 | 810.34 | 776.99 | -17.34 |
| ff_hot_low | 2 | 829.20 | 791.74 | 793.00 | 759.67 | -1.26 |
| ff_hot_low | 3 | 862.61 | 825.10 | 843.68 | 793.00 | -18.58 |
| ff_hot_low | 4 | 862.61 | 825.10 | 843.68 | 808.04 | -18.58 |
| sf | 0 | 793.00 | 764.76 | 778.74 | 751.95 | -13.98 |
| sf | 1 | 836.53 | 792.99 | 806.99 | 780.17 | -14.00 |
| sf | 2 | 822.52 | 792.01 | 793.00 | 766.20 | -0.99 |
| sf | 3 | 849.40 | 818.84 | 833.94 | 793.00 | -15.10 |
| sf | 4 | 849.40 | 818.84 | 833.94 | 805.07 | -15.10 |
| fs | 0 | 793.00 | 764.48 | 778.59 | 751.55 | -14.11 |
| fs | 1 | 837.02 | 793.00 | 807.13 | 780.06 | -14.13 |
| fs | 2 | 822.86 | 792.01 | 793.00 | 765.95 | -0.99 |
| fs | 3 | 850.00 | 819.10 | 834.35 | 792.99 | -15.25 |
| fs | 4 | 850.00 | 819.10 | 834.35 | 805.19 | -15.25 |
| ss_passive | 0 | 793.00 | 764.37 | 778.53 | 751.39 | -14.16 |
| ss_passive | 1 | 837.17 | 793.00 | 807.18 | 780.02 | -14.18 |
| ss_passive | 2 | 822.96 | 791.99 | 793.00 | 765.85 | -1.01 |
| ss_passive | 3 | 850.19 | 819.17 | 834.48 | 793.00 | -15.31 |
| ss_passive | 4 | 850.19 | 819.17 | 834.48 | 805.21 | -15.31 |
| ff_passive | 0 | 793.00 | 764.88 | 778.80 | 752.11 | -13.92 |
| ff_passive | 1 | 836.37 | 793.00 | 806.94 | 780.22 | -13.94 |
| ff_passive | 2 | 822.41 | 792.03 | 793.00 | 766.29 | -0.97 |
| ff_passive | 3 | 849.19 | 818.77 | 833.80 | 793.00 | -15.03 |
| ff_passive | 4 | 849.19 | 818.77 | 833.80 | 805.05 | -15.03 |
