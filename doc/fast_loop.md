# Fast loop: quantizer and power stage

The fast loop has no clock. Four comparators watch VOUT, and each one turns a power unit on when VOUT falls below its trip point. This note describes the two blocks that capstan sizes and tiles for it, the quantizer and the power stage, and how the tool sizes them.

## Power stage

The power stage holds four identical PMOS units (MPD0 to MPD3). Each unit is a row of `punit_slice` leaves, and each leaf is one sg13_lv_pmos of W = 4 um in two 2 um fingers at L = 0.13 um. The unit's width is therefore a whole number of slices.

| Port | Direction | Use |
|---|---|---|
| VIN | supply | sources and n-wells of every unit |
| VOUT | output | drains of every unit |
| VG0 to VG3 | input | gate of unit 0 to 3, low turns the unit on |

The tool picks the fewest slices for which four units carry the full load plus 10 % at the weakest sizing corner, with the gate at VSS and VOUT at 0.8 V. All four units are simulated through the VIN and VOUT strap resistance of one unit, so each unit sees the drop of the whole load. This is pessimistic where the straps are not shared. The strap resistance comes from the strap geometry in `layout/straps.tcl` and the high-end sheet resistance of the kit's extraction deck. The I_D table goes to `build/ldo/power.txt`.

## Quantizer

Each comparator CMPi is an inverter whose two halves are biased apart. The sense PMOS has its source and n-well on VOUT and its gate at VTB. The pull-down NMOS has its gate at VTBN, so its current is a mirrored copy of a bias current. The output Ci rises when the PMOS current exceeds the pull-down current, which happens when VOUT is above the trip point. CMP0 has the highest trip point and the weakest sense device, and CMP3 the lowest trip point and the strongest.

| Port | Direction | Use |
|---|---|---|
| VOUT | supply and input | sensed output, and the comparators' supply |
| VAREF | input | source of the TPM replica and its legs |
| VTB | output | gate of every sense PMOS, made by the TPM |
| VTBN | input | bias current in (IB_TPM), gate of every pull-down and step leg |
| VSS | supply | |
| Q0 to Q11 | input | code Q of the TPM, VIN logic levels |
| S0 to S3 | input | step leg of CMPi on while Si is high |
| C0 to C3 | output | high while VOUT is above the trip point of CMPi |

The quantizer cell also holds the trip-point modulator, described in `doc/tpm.md`.

Every device is a whole number of leaves, so the block is tiled from three cells: `cmp_p` (sense PMOS, W = 0.5 um, L = 1 um), `cmp_n` (pull-down, W = 1 um, L = 2 um) and `cmp_x`. The last one is the step leg, an M_X device at VTBN (W = 1 um, L = 2 um) in series with an M_Y switch at Si (W = 1 um, L = 0.13 um). The long channels keep the mismatch of a 10 mV step near 2 mV (one sigma) at tt.

### Dynamic steps

In code state k, units 0 to k-1 are on and VOUT sits between the trip points of CMP(k-1) and CMPk. These two must be about 20 mV apart, and every other pair about 10 mV. We get this by switching on the step leg of every comparator whose unit is on. The extra pull-down raises that comparator's trip point by about 10 mV, so the pair that brackets VOUT is pulled apart and every other pair moves together. Each comparator therefore has about 10 mV of hysteresis.

Note that legs switched only by the neighbouring code bits cannot do this. CMP(k-1) and CMPk both see the code bit above them set and the bit below them clear, so any leg switched by those bits moves both alike and the gap between them keeps its base value. The leg must know its own comparator's state, which is why Si is the comparator's own code bit after the driver.

### Sizing

The steps are solved from DC sweeps of VOUT. Per corner and per candidate size, a deck holds the two comparators of a pair and the trip-point modulator (see `doc/tpm.md`). VTBN comes from the TPM's diode of four cmp_n leaves fed with the bias generator's IB_TPM current at that corner, so each pull-down carries about that current. The deck then searches Q with VOUT at the centre of the DREF window (0.793 V) to place the lower comparator's trip point there within one step of Q. Last, it sweeps VOUT and reads each trip point where Ci crosses VOUT/2.

1. CMP0 gets 12 sense leaves and every comparator 4 pull-down leaves.
2. The sense count of CMP1, CMP2 and CMP3 in turn is the smallest count, found by bisection, whose narrow step to the comparator above is at least 10 mV at every corner with every leg off.
3. The leg count of CMP0 to CMP2 is the smallest whose wide step (upper leg on, lower leg off) is at least 20 mV at every corner. CMP3 takes the leg count of CMP2.

A step set by a width ratio grows with absolute temperature, so the cold corners decide both. The trips bench (`benches/trips.sp`) then runs on the written netlist at every corner and prints all four trip points in every code state. The tool writes them to `build/ldo/trips.txt`.

Every deck takes VTB from the TPM and finds Q by a search in its control block, so no deck drives VTB or VTBN from a source of its own.

## Results

The figures below come from `make` on `tests/cases/ldo.tcl` (schematic netlists) and from `signoff run signoff/ldo.toml` (extracted netlists), both run on 2026-12-20 on the 8-core development machine.

The power unit came out at 19 slices (W = 76 um). The weakest corner is ss_hot, where a unit carries 2.578 mA against the 2.475 mA needed. The strap model charges 0.559 ohm in all (VIN and VOUT paths, in terms of the whole load).

| Corner | I_D (mA) | Strap drop (mV) |
|---|---|---|
| tt | 4.494 | 10.05 |
| ss_cold | 2.671 | 5.97 |
| ff_hot | 7.152 | 15.99 |
| ss_hot | 2.578 | 5.77 |
| ff_cold | 7.721 | 17.27 |
| ff_hot_low | 4.105 | 9.18 |
| sf | 5.072 | 11.34 |
| fs | 4.035 | 9.02 |
| ss_passive | 3.603 | 8.06 |
| ff_passive | 5.736 | 12.83 |

The quantizer came out at 12, 15, 19 and 25 sense leaves for CMP0 to CMP3, 4 pull-down leaves each and one step leg each. Each pull-down carries about the bias generator's IB_TPM current, which is PTAT: 2.53 uA at ss_cold and 6.30 uA at ff_hot (`build/ldo/bias.txt`). The four comparators draw 8.6 to 11.8 uA from VOUT at ss_cold and 20.3 to 28.2 uA at ff_hot, depending on the code state.

| Corner | Step next to VAREF (mV) | Smallest step (mV) |
|---|---|---|
| tt | 29.98 | 15.00 |
| ss_cold | 21.80 | 10.89 |
| ff_hot | 42.68 | 21.43 |
| ss_hot | 39.31 | 19.69 |
| ff_cold | 24.24 | 12.15 |
| ff_hot_low | 42.19 | 21.19 |
| sf | 29.76 | 14.88 |
| fs | 30.18 | 15.09 |
| ss_passive | 30.68 | 15.37 |
| ff_passive | 29.34 | 14.65 |

The steps grow with temperature and with the pull-down current, so the hot corners, where the bias current is highest, have steps about twice as wide as the cold ones. With a fixed 4 uA the step next to VAREF was 32.1 mV at ff_hot, and with the bias generator it is 42.7 mV. The droop bench will show what that costs.

After extraction, sign-off runs the trips bench on the quantizer with its TPM and on the bias generator, whose IB_TPM output sets the pull-down current (2.55 uA at ss_cold and 6.30 uA at ff_hot, extracted). It measured a worst step next to VAREF of 21.87 mV at ss_cold (rows need at least 15 mV) and a smallest step of 10.05 mV over 30 mismatch samples at tt (sample 12).

The speed of the comparators is not sized yet. With 4 uA pull-downs and VTB from a source, CMP0 switches 2.8 ns after VOUT crosses its trip point at ff_hot when VOUT falls at 23 mV/ns (schematic, the run of case R2-2 in `doc/design_review.rst`). The droop budget wants less than 2 ns at ss_cold, so the bias current and the driver taper will be sized together with the droop bench.
