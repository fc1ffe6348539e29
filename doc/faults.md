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

The patch swaps the sense leaf counts of CMP1 and CMP2 in the written sizes, so CMP1 gets 17 leaves and CMP2 gets 14. Every comparator has the same 4 pull-down leaves and one step leg, so this swaps their W_P/W_N ratios and nothing else. The table below is the trips bench at the sign-off corners on the netlists that `make netlist` wrote from the patched sizes (schematic), from a copy of the tree on 2026-12-21. As in the sizing run, the toggling comparator of each code state is placed at the window centre by VTB.

In code states 0, 1, 3 and 4 the stronger device now sits at CMP1, and its trip point lies 12.8 to 28.2 mV below CMP2's instead of above it. In code state 2, where VOUT sits between CMP1 and CMP2 with the legs of CMP0 and CMP1 on, the two trip points end up within 1.6 to 3.2 mV of each other. Over the ten sizing corners the smallest step runs from -14.09 mV (ss_cold) to -28.21 mV (ff_hot), against a least step of 10.03 mV on the clean netlists.

`make check SAMPLES=0` on the same copy reported the monotonic invariant failed, worst -28.21 mV at ff_hot (code state 3, CMP1 to CMP2), and exited 1 because no row lists that invariant. `make netlist` and the check together took 150 s on 8 cores and 5.7 CPU-minutes, where the entry's former `make size` and full check took about 40.

Whether the swap also breaks the ripple row depends on where the DB controller leaves Q at each load, which needs the steady bench. In every code state the thermometer order is broken: with VOUT between the two trip points, CMP1 reads above and CMP2 below, so unit 2 is on while unit 1 is off. The ripple entry stays listed until the steady bench can show it at 0.5, 5 and 9 mA.

Values are in mV.

| Corner | State | CMP0 | CMP1 | CMP2 | CMP3 | CMP1 - CMP2 |
|---|---|---|---|---|---|---|
| tt | 0 | 780.48 | 747.56 | 765.31 | 733.74 | -17.75 |
| tt | 1 | 837.63 | 781.41 | 799.21 | 767.59 | -17.80 |
| tt | 2 | 819.37 | 783.21 | 780.95 | 749.35 | 2.26 |
| tt | 3 | 851.77 | 815.57 | 835.08 | 781.68 | -19.51 |
| tt | 4 | 851.77 | 815.57 | 835.08 | 800.43 | -19.51 |
| ss_cold | 0 | 782.73 | 758.93 | 771.77 | 748.90 | -12.84 |
| ss_cold | 1 | 823.74 | 783.22 | 796.07 | 773.18 | -12.85 |
| ss_cold | 2 | 810.39 | 784.31 | 782.75 | 759.86 | 1.56 |
| ss_cold | 3 | 834.03 | 807.91 | 822.00 | 783.43 | -14.09 |
| ss_cold | 4 | 834.03 | 807.91 | 822.00 | 796.96 | -14.09 |
| ff_hot | 0 | 770.54 | 722.96 | 748.55 | 703.06 | -25.59 |
| ff_hot | 1 | 857.82 | 776.55 | 802.22 | 756.63 | -25.67 |
| ff_hot | 2 | 830.03 | 777.60 | 774.45 | 728.85 | 3.15 |
| ff_hot | 3 | 878.34 | 825.88 | 854.09 | 777.12 | -28.21 |
| ff_hot | 4 | 878.34 | 825.88 | 854.09 | 804.06 | -28.21 |
