# Fast loop: quantizer, drivers, power stage and output capacitor

The fast loop has no clock. Four comparators watch VOUT, and each one turns a power unit on, through its driver, when VOUT falls below its trip point. This note describes the blocks that capstan sizes and tiles for it, the quantizer, the drivers, the power stage and the output capacitor, how the tool sizes them, and the cell `fast_loop` that holds all four.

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
| VAREF | input | source of the TPM replica and its legs, carries twice IB_TPM |
| VTB | output | gate of every sense PMOS, made by the TPM |
| VTBN | input | bias current in (IB_TPM), gate of every pull-down and step leg |
| VSS | supply | |
| Q0 to Q11 | input | code Q of the TPM, VIN logic levels |
| S0 to S3 | input | step leg of CMPi on while Si is high |
| C0 to C3 | output | high while VOUT is above the trip point of CMPi |

The quantizer cell also holds the trip-point modulator, described in `doc/tpm.md`. VAREF must come from a buffered reference, like VDREF_H and VDREF_L (see the DB replicas in `doc/db_controller.md`).

Every device is a whole number of leaves, so the block is tiled from three cells: `cmp_p` (sense PMOS, W = 0.5 um, L = 1 um), `cmp_n` (pull-down, W = 1 um, L = 2 um) and `cmp_x`. The last one is the step leg, an M_X device at VTBN (W = 1 um, L = 2 um) in series with an M_Y switch at Si (W = 1 um, L = 0.13 um). The long channels keep the mismatch of a 10 mV step near 2 mV (one sigma) at tt.

### Dynamic steps

In code state k, units 0 to k-1 are on and VOUT sits between the trip points of CMP(k-1) and CMPk. These two must be at least 20 mV apart and every other pair at least 10 mV. The cold corners set the sizes, and at the hot corners the steps are about twice as wide (see Results). We get this by switching on the step leg of every comparator whose unit is on. The extra pull-down raises that comparator's trip point, so the pair that brackets VOUT is pulled apart and every other pair moves together. Over the three sign-off corners the leg raises a trip point by 13.5 mV (ss_cold, CMP3) to 33.6 mV (ff_hot, CMP0), and by 18.8 to 23.3 mV at tt, and that shift is also the comparator's hysteresis. These figures are the wide step less the narrow step of each pair in `build/ldo/trips.txt`, from `make` on fd59ec6 on 2026-12-22.

Note that legs switched only by the neighbouring code bits cannot do this. CMP(k-1) and CMPk both see the code bit above them set and the bit below them clear, so any leg switched by those bits moves both alike and the gap between them keeps its base value. The leg must know its own comparator's state, which is why Si is the comparator's own code bit after the driver.

At power-up all four units are on, and VOUT follows VIN until the bias generator has settled (see `doc/bias.md`) and VTB has come down, because every comparator reads VOUT as low until IB_TPM flows.

### Sizing

The tool sizes the fast loop in this order, each step on the results of the one before:

1. The power unit (below).
2. The drivers, for the gate of that unit (see Drivers).
3. The bias generator, with a first guess of its IB_TPM output (see `doc/bias.md`).
4. The pull-down current, as a count of the generator's mirror units on IB_TPM, from the delay of CMP0 and its driver (see Comparator speed). The generator's currents are then simulated again with that count.
5. The TPM's replica and the split of Q (see `doc/tpm.md`), at those currents.
6. The comparators, by the rules below, at those currents.

The steps are solved from DC sweeps of VOUT. Per corner and per candidate size, a deck holds the two comparators of a pair and the trip-point modulator. VTBN comes from the TPM's diode of two cmp_n leaves fed with the bias generator's IB_TPM current at that corner, so each pull-down of four leaves carries twice that current. The deck then searches Q with VOUT at the centre of the DREF window (786.4 mV, the mean of vdref_l and vdref_h of the spec case) to place the lower comparator's trip point there within one step of Q. Last, it sweeps VOUT and reads each trip point where Ci crosses VOUT/2.

1. CMP0 gets 12 sense leaves and every comparator 4 pull-down leaves.
2. The sense count of CMP1, CMP2 and CMP3 in turn is the smallest count, found by bisection, whose narrow step to the comparator above is at least 10 mV at every corner with every leg off.
3. The leg count of CMP0 to CMP2 is the smallest whose wide step (upper leg on, lower leg off) is at least 20 mV at every corner. CMP3 takes the leg count of CMP2.

A step set by a width ratio grows with absolute temperature, so the cold corners decide both. The trips bench (`benches/trips.sp`) then runs on the written netlist at every corner and prints all four trip points in every code state, both where Ci crosses VOUT/2 and where each unit's gate crosses VIN/2 with the drivers attached. The tool writes them to `build/ldo/trips.txt`.

The trips bench places Q by the driver's output, not by Ci, so that the effective trip point of the comparator being placed, where its unit switches, lies at the window centre. The first stage of the driver switches away from VOUT/2 on a VIN supply, so the effective trip point lies above the comparator's own, by about 3 mV at ss_cold and up to 14 mV at ff_hot, read to the 4 mV step of the bench's sweep. Placed by Ci, CMP0 turned unit 0 on with VOUT at VAREF at ff_hot. The bench also counts the units that are on with VOUT at VAREF in code state 0, and the tool stops when that count is not zero at some corner.

Every deck takes VTB from the TPM and finds Q by a search in its control block, so no deck drives VTB or VTBN from a source of its own.

## Drivers

A driver takes Ci (VSS to VOUT) to VGi (VSS to VIN) through four inverters, all on VIN. Si, the comparator's own state for its step leg, is the output of the third. Ci falls when VOUT falls through the trip point, and VGi follows it down after an even number of stages, so the unit turns on. A first stage supplied from VOUT would collapse when VOUT sags, because its output high is only the sagging VOUT and the next stage on VIN cannot pull low. Every stage here is on VIN, so the gate reaches VSS whatever VOUT does.

Each stage is a count of `drv_p` leaves (sg13_lv_pmos, W = 1 um, L = 0.13 um) on a count of `drv_n` leaves (sg13_lv_nmos, W = 0.5 um, L = 0.13 um). The stages are skewed for the turn-on edge: stage 1 is the smallest inverter, because its gate loads the comparator output, which slews at the pull-down current. Stage 2 pulls down hard, stage 3 pulls up hard and stage 4 pulls the unit's gate down.

| Port | Direction | Use |
|---|---|---|
| VIN, VSS | supply | |
| C0 to C3 | input | comparator outputs, VSS to VOUT |
| S0 to S3 | output | step leg of CMPi on while high, VIN levels |
| VG0 to VG3 | output | gate of unit i, low turns it on |

The tool sizes the last stage first. Its pull-down count is the smallest, found by bisection, for which the unit's gate falls from 90 % to 10 % of VIN in at most 150 ps at every corner, with the input stepped in 20 ps and the sized unit as the load. Its pull-up count is half of that. The earlier stages then follow with a fan-out of 4 each on the edge that turns the unit on: stage 3 drives stage 4 and the step-leg switch, stage 2 drives stage 3, and stage 1 stays at one leaf of each.

A stage on VIN whose input high is only VOUT draws current through its PMOS, whose VSG is VIN - VOUT. That current is largest at ff_hot, where VIN is 1.05 V and the PMOS is fast. Every driver is simulated at every corner with its input at VOUT (unit off) and at VSS, with VOUT at 0.8 V and sagged to 0.55 V, and the tool stops if a gate is more than 50 mV from its rail or if four drivers with their units off draw more than the 10 uA of the quiescent table.

## Comparator speed

VOUT falls at about 44 mV/ns into 180 pF after the 8 mA step, so every nanosecond from the trip crossing to a conducting unit adds about 44 mV of droop. The comparator is the slowest part of that path, because its output slews at its pull-down current. The tool therefore sizes that current.

The pull-down current is a count of the bias generator's mirror units on its IB_TPM output (one unit is I_REF/10), carried into VTBN through the TPM's diode of two leaves, so each comparator's pull-down of four leaves carries twice IB_TPM. For a candidate count, a deck holds CMP0 (12 sense leaves, 4 pull-down leaves and one step leg), its driver and one power unit. VTB comes from a replica of CMP0 on VAREF and is held at its operating point during the transient, because in the quantizer the sense devices and the TPM's legs load VTB with some pF. VOUT falls from VAREF + 100 mV at the slew of the load step into the corner's C_O, (load_max - 1 mA) / C_O. The delay runs from VOUT crossing the effective trip point to the unit's gate at VIN/2. The count is the smallest, found by bisection between 1 and 8, whose slowest delay over all sizing corners is at most 2.6 ns. Above eight units the sense devices leave weak inversion and the comparator no longer switches.

The target came from schematic runs of the whole fast loop at ss_cold with an ideal 180 pF, with this driver and the quantizer sized at 4 uA, made on 2026-12-21 with a script that is not kept in the repository. Four units (5.2 uA of pull-down at ss_cold) gave a droop of 140 mV, five units (6.5 uA) 131 mV and six (7.8 uA) 126 mV, and five units give 2.59 ns in the tool's deck. The aim is 135 mV at ss_cold, under the 150 mV row.

A current from the constant-gm generator is PTAT. Five units are 6.3 uA per pull-down at ss_cold but 15.8 uA at ff_hot, where the quiescent table is drawn. A larger count would be faster at ss_cold, but six units would already put the table over 183 uA.

## Quiescent current

The plan's table gave the four comparators 36 uA at ff_hot. The pull-down current that the droop needs takes more, so the table is drawn again here with every block's share. The tool writes it to `build/ldo/quiescent.txt` and stops when the total exceeds 183 uA, the most that the 98 % efficiency row allows at 9 mA. Measured rows come from the sizing run at ff_hot. The comparators' row is the largest supply current of the four over the five code states at VAREF (trips bench), the replica's row is twice IB_TPM, the bias generator's row is its VIN current less IB_DBC, and the drivers' row is four times one driver's current with its input at VOUT. The DB replicas draw IB_DBC only while T is high, so it is not part of a steady 9 mA.

| Block at ff_hot, 9 mA | Current (uA) |
|---|---|
| Four comparators (from VOUT, worst code state) | 66.44 |
| TPM replica pull-down (from VAREF) | 15.75 |
| Bias generator, core and outputs but IB_DBC (from VIN) | 39.94 |
| Four drivers, static, inputs high | 7.17 |
| Assist amplifier with its output stage (share) | 30.00 |
| Counter, TD and DB comparators, clock gated (share) | 5.00 |
| Leakage of off units and the rest (share) | 15.00 |
| Total | 179.30 |

The assist amplifier keeps 30 uA of the plan's 70 uA, with about 4 uA left over. That is the budget its design must meet. The bias generator's 40 uA against its 20 uA share is the row ldo:spec:efficiency of the open items.

## Output capacitor

C_O is 24 units of cap_cmim of 75 um by 75 um each (5,625 um2, the MIM.g limit), tiled into the cell `output_cap` with the count taken from c_out of the spec dict. The unit, the hand value of its capacitance and the comparison with extraction are in `doc/output_cap.md`. The kit gives 202.8 pF at cap_typ, 182.5 pF at cap_bcs (ss_cold) and 223.0 pF at cap_wcs (ff_hot).

## Layout of the fast loop

The fast loop is one cell, `fast_loop`, tiled by `layout/fast_loop.tcl` from four blocks: the quantizer, the drivers, the power stage and the output capacitor. The three circuit blocks sit side by side under the MIM array, so the cell is no larger than C_O itself. Under the array they use Metal1 to Metal4 only, because Metal5 is the bottom plate (VSS) and TopMetal1 the top plate (VOUT). The script reads the size of every block and the place of every pin from the block's own `.mag` file when it runs, so a block that is sized again is wired again without any change to the script.

| Port | Layer | Edge | Use |
|---|---|---|---|
| VIN | Metal4 | bottom | supply of the power units and drivers |
| VOUT | TopMetal1 | bottom | regulated output, top plate of C_O |
| VSS | Metal4 | left | comparators, drivers, bottom plate of C_O |
| VTB, VTBN, VAREF | Metal4 | left | quantizer bias and reference |
| Q0 to Q11 | Metal4 | left | code of the TPM |

### Drivers

A driver is four inverter stages in a row. Each stage is a row of `drv_p` leaves (sg13_lv_pmos, W = 1 um, L = 0.13 um) on a row of `drv_n` leaves (sg13_lv_nmos, W = 0.5 um, L = 0.13 um). Both leaves are 2.4 um high. `drv_p` is 1.5 um wide, so that its n-well, which is tied to VIN inside the leaf, encloses the p diffusion by the 0.31 um that NW.c asks for. `drv_n` is 1.2 um wide and has its own substrate tie. The leaves keep IN (Metal1) and OUT (Metal2) on half tracks at the edge they share, so a `drv_p` row placed on a `drv_n` row is an inverter without further wiring, whatever the two counts are. The supply rails are at the outer edges of the leaves and stay 0.3 um apart when drivers are stacked.

`layout/drivers.tcl` reads `drv_stages` from `build/ldo/sizes.tcl` (four `{pull_up pull_down}` pairs, stage 1 first) and leaves 1.2 um between stages. In that gap the output of a stage goes down through one Via1 onto the input of the next. S is the output of stage 3, and it runs back to the left edge on a Metal2 track inside the `drv_n` row, next to the code input C. The four drivers are stacked in the same orientation with the same wiring, with a VSS bus on the left and a VIN bus on the right, both on Metal3. The stage counts are checked before anything is drawn, and a missing key, a count below 1 or a list of other than four pairs stops the tiling.

| Port | Layer | Edge |
|---|---|---|
| VIN, VSS | Metal3 bus | right, left |
| C0 to C3, S0 to S3 | Metal2 | left |
| VG0 to VG3 | Metal2 | right |

### Floorplan and wiring

From left to right the cell holds the quantizer (90.0 um by 151.2 um), a channel for C and S, the drivers, a channel for VG and the power stage (47.4 um by 19.2 um). All three are bottom-aligned 3.6 um above the VOUT strap of C_O and take about the lower left quarter of the array. Each net in a channel makes one dogleg: Metal4 or Metal2 on the side of each block and Metal3 up or down the channel, on its own track. Two doglegs therefore cross only on different metals, and the order of the pins on the two sides does not matter. The C pins of the quantizer sit in the gap between its sense and pull-down leaves, so they leave the block on Metal4 over the pull-down leaves. VTB, VTBN and VAREF leave on Metal4 lanes between the comparator rows and the TPM legs. Each Q strap gets a tap at its own x, and the taps rise on Metal4 past the top of the quantizer and turn left onto one lane each, where the leftmost tap takes the lowest lane so that no two lanes cross.

Two lanes run below the blocks. A 2 um Metal4 lane joins the VSS buses of the quantizer and the drivers to the Metal5 VSS strap of C_O. A piece of the same lane, further right, joins the VIN bus of the drivers to the VIN strap.

### VOUT, VIN and the sense line

The VIN and VOUT buses of the power stage (6 um of Metal3 and 6 um of Metal4 each) are carried straight down as the straps. At 12 mA that is 1 mA per um of width on each of the two layers, which is the figure we size straps to. The VIN strap ends at the bottom edge, where it is the VIN pin. The VOUT strap ends on a 14 um by 3.1 um landing of Metal4 and Metal5 under the TopMetal1 strap of C_O, which it reaches through 156 Via4 and 45 TopVia1. The landing is 4 um wider than the bus on each side, because with the bus width alone the two cut arrays held most of the drop.

The comparators take VOUT at the pin, not at the power stage. A 3 um Metal2 sense line runs from the bottom of the quantizer's VOUT bus under the whole row to a tap of its own on the TopMetal1 strap, 1.5 um past the landing. The VOUT pin is that tap. The load current therefore leaves through the tap, and the sense line only carries the comparators' own current. In the extracted cell with 12 mA taken from the units, the sources of the sense devices sit 0.012 mV above the pin, while the drains of the power units sit 4.5 to 5.9 mV above it.

### Results

The figures below come from `signoff run signoff/ldo.toml` on 2026-12-21, on the sized stages {1 1}, {1 3}, {4 1} and {6 11}. The device counts are from the LVS logs.

| Cell | Size (um) | DRC | LVS | Extracted wiring |
|---|---|---|---|---|
| drv_p | 1.5 x 2.4 | pass | 1 device | 0.89 fF |
| drv_n | 1.2 x 2.4 | pass | 1 device | 0.57 fF |
| drivers | 31.9 x 19.2 | pass | 112 devices, 14 ports | 85.4 fF |
| fast_loop | 385.0 x 385.0 | pass but MIM.gR, see the open items | pass | 2913 fF, with resistance |

In a trial of the tiling scripts before the sizing was wired in, with `drv_n` still 1 um wide, the drivers cell also passed DRC and LVS with the stages `{{1 1} {1 1} {1 1} {1 1}}` (13.6 um wide), `{{2 3} {5 4} {9 13} {24 20}}` (70.3 um) and `{{24 24} {1 24} {24 1} {13 7}}` (127.9 um), and `fast_loop` passed both with the last of these. Magic's resistance extraction of `fast_loop` took 10 to 14 s in three runs.

| Path at 12 mA, extracted | Drop (mV) |
|---|---|
| power unit drains to the VOUT pin | 4.5 to 5.9 |
| of which in the power stage alone, to its own VOUT pin | 2.4 to 3.3 |
| VIN pin to the power unit sources | 2.8 to 4.4 |
| of which in the power stage alone, to its own VIN pin | 1.8 to 2.8 |
| sense device sources to the VOUT pin | 0.012 |

Both paths together come to 0.86 ohm at worst in terms of the whole load. Note that the strap model of the power sizing charges 0.559 ohm, so it does not yet cover the straps of this cell.

## Droop and overshoot benches

`benches/droop.sp` and `benches/overshoot.sp` run on the extracted `fast_loop` with resistance, at the three sign-off corners. Each deck holds three circuits, chosen by the parameter `circuit` and rebuilt with `alterparam` and `reset` in the control block, so that only the fast loop is carried through the transient:

1. The bias generator alone, with its TPM load, gives IB_TPM, which a source then carries into VTBN.
2. The fast loop at the top code, where every unit is on with VOUT held at VAREF, gives one unit's current through the cell's own straps. The code state is the number of units that the pre-step load holds on, and the assist is to supply the rest.
3. A second quantizer with its own drivers and with its step legs set by sources finds Q for that code state, as the trips bench does, by the driver of the comparator being placed. The fast loop's own legs follow its drivers and latch, which a DC search cannot step through.
4. The fast loop again, with Q set and the code state loaded by initial conditions: VG low and the step leg on for each unit of the state, VG high and the leg off for the rest. VOUT is held by a switch at VAREF, and the current through the switch at 5.4 ns sets the assist source that holds it there.
5. The switch opens at 5.5 ns and the load steps at 6 ns, in 100 ps. The run ends 20 ns after the edge. Just before the edge the deck counts the units whose gate is below VIN/2 and prints the count as held_units. When that count differs from the code state, the deck prints an error line, which fails the run.

In the droop deck VOUT starts at 0.87 V and comes down to VAREF in 1 ns, as in the earlier version of the bench. At 1 mA the code state has no unit on, so the start from above agrees with the initial conditions. Started at VAREF instead, the droop at tt came out 6.4 mV lower (113.2 against 119.6 mV), because the comparator outputs and VTBN still settle from the 0.87 V start when the load steps. We keep the start from above, which is the pessimistic one, so that the droop figures stay those of the sign-off runs before. In the overshoot deck VOUT is held at VAREF from the start, because a start from above would turn off the units of the code state.

The assist amplifier is not built yet. In the droop bench a current source holds its pre-step current through the step, as the deck's title line says. In the overshoot bench the source stops with the load edge, standing in for the transient detector, which disables the assist at the first VG edge; that is optimistic by the detector's delay.

Droop is VOUT just before the edge less its minimum after it, and the response time runs from the 10 % point of the load edge to that minimum. Overshoot is the maximum after the edge less VOUT before it. Runs of both decks to 50 ns after the edge found the same extremes as the 20 ns runs at every corner, at most 5.41 ns after the edge.

Every operating point of both decks converges by Newton alone, without gmin stepping, source stepping or the transient fallback, with one exception given at the end of this paragraph. The constant-gm core has a zero-current state, and from a start at zero Newton did not find the running state within its 100 iterations, so a `.nodeset` starts the bias generator near it. At ss_cold the off devices of a start from zero leave the driver nodes without conductance, which ngspice reported as a singular matrix, so the search circuit and the fast loop get a `.nodeset` of the state they are meant to be in. The trips bench at ss_cold gave the same figures to the last printed digit with and without them. The trips bench stays one circuit, because it runs over mismatch samples: a second circuit built by `reset` draws its mismatch after the first one's, so every sample drew other values, and the least step over the 30 samples moved from 8.83 to 5.55 mV. (signoff does not accept a `setseed` in a deck.) Its bias generator now stays on with its nodeset, and for the first operating point a current-controlled source carries IB_TPM into VTBN, which the former bench left at zero current there. All 30 samples at tt then gave the figures of the former bench within 0.0001 mV, with no fallback. At ss_cold the former bench found IB_TPM only by the transient fallback, 3.1354 uA against 3.1562 uA by Newton alone, and its step next to VAREF there moves from 24.41 to 24.47 mV. Keeping the generator in the circuit costs the trips bench about 8 CPU-seconds a run at tt. One more node needs more than a starting point. In a TPM leg whose switch is off, the inner node hangs on the long PMOS alone, which conducts a few fA at ss_cold, and one extraction of the fast loop gave a singular matrix there at the step circuit's first operating point. The node is a piece of an unlabelled net whose name changes with every extraction, so the droop and overshoot decks set `rshunt=1e12`, a path of 1e12 ohm to ground at every node, from the control block for the fast loop alone. On that extraction the droop at ss_cold moved from 190.49 to 190.48 mV, and the run needed no gmin stepping. The option is kept out of the bias circuit, because there it sent Newton at tt off the nodeset's path and into gmin stepping. The bias operating point is the fragile one of these: the nodeset holds it at the three sign-off corners, with and without mismatch in the 30 samples of the trips bench, but it is a starting point and no more. The former decks kept the disabled bias generator and the second quantizer in the transient, and every one of their operating points went through gmin stepping. The exception is the droop deck at ss_cold, whose two operating points of the fast loop with VOUT at 0.87 V needed gmin stepping on one of the five extractions seen (that of the 2-core CI run of 2a9731d), though not on the other four. ngspice named no singular node there, and neither a start of VTB and VTBN from the search circuit, a longer Newton count, other pivot tolerances, leaving out the initial conditions nor a start from VAREF helped. The run with gmin stepping gave 190.48 mV, the same as the other extractions, so the fallback moves no figure, but it is still a fallback.

### Results

Both versions of the decks were run on one extraction of the fast loop, that of `signoff run signoff/ldo.toml` on 7793441 on 2026-12-21. The former decks ran inside that sign-off run, and the present ones (2a9731d) were run by hand on its decks and cells afterwards. C_O is the corner's own: 202.8 pF at tt, 182.5 pF at ss_cold (cap_bcs) and 223.0 pF at ff_hot (cap_wcs).

| Corner | Droop (mV), former / present | Response (ns) | Overshoot (mV) | Overshoot peak after the edge (ns) | Code state at 9 mA, units held |
|---|---|---|---|---|---|
| tt | 119.60 / 119.61 | 3.31 / 3.31 | 70.5 / 115.9 | 28.7 / 5.0 | 2, held 0 / 2 |
| ss_cold | 189.90 / 190.50 | 4.54 / 4.51 | 83.4 / 104.3 | 45.4 / 5.4 | 3, held 0 / 3 |
| ff_hot | 74.27 / 74.28 | 2.11 / 2.11 | 62.3 / 103.2 | 45.2 / 4.8 | 1, held 0 / 1 |

Droop and its response time agree within 0.61 mV and 0.03 ns. The overshoot does not, and should not. The former warm start held none of the units of the 9 mA code state at any corner, so the assist source carried the whole load and was cut at the edge, and VOUT rose slowly for tens of ns. The present deck holds the code state, and the units turn off within 5.4 ns of the edge. The overshoot row is a stretch row and gates nothing. The sign-off run of the 8-core CI on 3e2bb59, on its own extraction, gave 119.62, 190.48 and 74.28 mV of droop and held the code state at every corner.

The droop row (at most 150 mV) holds at tt and ff_hot and is missed at ss_cold by 31.5 mV, so ldo:spec:droop stays listed. Since then the DREF window has moved 6.6 mV down to close it over mismatch (`doc/db_controller.md`), and a later sign-off run of the same day gives 119.6, 190.5 and 74.3 mV at tt, ss_cold and ff_hot. The aim of 135 mV is missed by 46.5 mV. In a schematic run of the same bench on 2026-12-21 with an ideal 180 pF, the droop at ss_cold was 139 mV, so extraction costs about 43 mV there. To see where the time goes, probes of C0, the driver's nets and VG0 were added to a copy of the sign-off deck at ss_cold of an earlier version of the bench (a 2 ns warm start, 184.3 mV), and the deck was run once on 2026-12-21. VOUT crossed CMP0's effective trip point 0.12 ns after the edge, and then:

| Stage | Time (ns) |
|---|---|
| CMP0's output falls to 0.45 V | 2.36 |
| then to the point where the driver's first stage switches (about 0.3 V) | 0.94 |
| driver stages 2 to 4 to the unit's gate at VIN/2 | 0.63 |

The comparator output slews at its 6.3 uA pull-down into about 30 fF, of which 17 fF is the wiring of C0 in `fast_loop`, 10.7 fF of it to VSS (the C nets leave the quantizer on Metal4, under the Metal5 bottom plate of C_O). VTBN also sags by 19 mV during the event, because the falling comparator outputs pull it down through the pull-downs' gate-drain capacitance, which weakens every pull-down for some ns. The next steps are the C nets on lower metal and shorter, the first driver stage next to its comparator, and more capacitance on VTBN. A larger pull-down current would be quicker, but six mirror units already exceed the quiescent table.



## Droop estimate

When the load steps up by dI, C_O carries the whole step until the units switch on. The deficit can never be larger than dI, and it lasts no longer than the response time T_R, so the droop cannot exceed dV = dI x T_R / C_O. `capstan droop` recomputes this estimate for every sign-off run of the droop bench and compares it with the droop that the bench measured.

Each run leaves its log in `build/signoff/ldo/spec/droop/CORNER/run.log`. The tool reads three figures from it:

| Figure | Unit | Meaning |
|---|---|---|
| step_ma | mA | the load step dI, printed by the bench |
| response_ns | ns | T_R, from the 10 % point of the load edge to the VOUT minimum |
| droop_mv | mV | the simulated droop |

C_O is the spec's `c_out` times the corner factor of cap_cmim. The factor is read from the kit's `cornerCAP.lib` at run time. The kit scales only the area term of cap_cmim (`cap_carea`) with the corner, so the factor is `cap_carea` of the corner's cap section over that of cap_typ.

| Corner | Cap section | cap_carea in the kit | Factor | C_O |
|---|---|---|---|---|
| tt | cap_typ | 1.5E-15 | 1.0 | 200 pF |
| ss_cold | cap_bcs | 0.9*1.5E-15 | 0.9 | 180 pF |
| ff_hot | cap_wcs | 1.1*1.5E-15 | 1.1 | 220 pF |

As a hand check, an 8 mA step with a 3.0 ns response into 180 pF gives 133.3 mV.

### Bounds

The simulated droop must lie between 0.4 and 1.0 times the estimate. The estimate is an upper bound because it charges the whole deficit for all of T_R. In the real loop the units switch on one after another while VOUT falls, so the deficit shrinks before the minimum is reached. A deficit that falls linearly from dI to zero over T_R gives exactly half the estimate, and most runs should land between that and the estimate.

A ratio above 1.0 should not happen in a sound run. It usually means that the bench measured T_R or the droop on the wrong edge or node, or that the extracted C_O is smaller than the spec says. A ratio below 0.4 means that T_R is far longer than the droop suggests, for example a minimum found late on a ringing VOUT. In both cases we check the bench before the design.

### Running it

After `make signoff`:

    make droop

This runs `tclsh capstan/capstan.tcl droop SPEC ?FOLDER?`, where FOLDER defaults to `build/signoff/ldo/spec/droop`. It prints a table of corner, dI, T_R, C_O, estimate, simulated droop, ratio and verdict, names the corner with the least margin to either bound, and writes the same text to `build/ldo/droop.txt`. It exits 1 with a one-line error when a corner lies outside the bounds, when a sign-off corner has no log, when a figure is missing, garbled or printed twice, or when the kit's factor cannot be read. Every run removes the previous report first, so a run that stops on a missing or garbled input leaves none. A run that fails on the bounds still writes its table.

### Results

`make droop` on the sign-off run of 2026-12-21 (`build/ldo/droop.txt`):

| Corner | dI (mA) | T_R (ns) | C_O (pF) | Estimate (mV) | Simulated (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt | 8.00 | 3.110 | 200.0 | 124.40 | 111.42 | 0.896 |
| ss_cold | 8.00 | 4.282 | 180.0 | 190.31 | 181.55 | 0.954 |
| ff_hot | 8.00 | 1.810 | 220.0 | 65.82 | 66.83 | 1.015 |

The ratio at ff_hot lies 0.015 above the upper bound, so `make droop` failed on that run. With the DREF window re-centred 6.6 mV lower (`doc/db_controller.md`), the later sign-off run of the same day gives ratios of 0.903 (tt), 0.956 (ss_cold) and 0.968 (ff_hot), all within the bounds, likely because the units now turn on later in the response, so more of the deficit lasts for all of T_R. The estimate takes C_O as an ideal capacitor. The extracted VOUT network adds resistance between the load and the MIM plates, which drops VOUT at once when the load steps, and is a likely cause; it was not measured. At ss_cold and tt the droop comes close to the estimate because the first unit conducts only late in the response, so nearly the whole deficit lasts for nearly all of T_R.

## Results

The sizing figures below come from `make` on `tests/cases/ldo.tcl` (schematic netlists), run on 2026-12-21 on the 8-core development machine.

The power unit came out at 19 slices (W = 76 um). The weakest corner is ss_hot, where a unit carries 2.578 mA against the 2.475 mA needed. The strap model charges 0.559 ohm in all (VIN and VOUT paths, in terms of the whole load). The extracted `fast_loop` shows 0.86 ohm at worst (see Layout of the fast loop), so the model does not yet cover the straps of that cell.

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

The drivers came out at stages {1 1}, {1 3}, {4 1} and {6 11} (drv_p and drv_n leaves, stage 1 first). Eleven pull-down leaves give a gate edge of 138 ps at ss_cold (`build/ldo/drivers.txt`). The turn-on delay is from the input at VOUT/2, falling in 0.5 ns, to the gate at VIN/2.

| Corner | Static current, input at VOUT (uA) | Turn-on delay (ps) |
|---|---|---|
| tt | 0.008 | 283.4 |
| ss_cold | 0.000 | 461.6 |
| ff_hot | 1.793 | 146.2 |
| ss_hot | 0.020 | 391.5 |
| ff_cold | 0.025 | 183.8 |
| ff_hot_low | 0.705 | 217.1 |
| sf | 0.022 | 267.8 |
| fs | 0.003 | 301.2 |
| ss_passive | 0.001 | 373.6 |
| ff_passive | 0.062 | 207.2 |

Every gate sat within 1 mV of its rail at every corner, with VOUT at 0.8 V and with VOUT sagged to 0.55 V.

The pull-down current came out at five mirror units, 6.31 uA per comparator at ss_cold, 9.70 uA at tt and 15.75 uA at ff_hot (`build/ldo/speed.txt`). Four units gave a slowest delay of 2.82 ns, five 2.59 ns, six 2.42 ns and eight 2.19 ns, all at ss_cold.

The quantizer came out at 12, 14, 17 and 20 sense leaves for CMP0 to CMP3, 4 pull-down leaves each and one step leg each. The four comparators draw 23.0 to 27.7 uA from VOUT at ss_cold and 55.6 to 66.4 uA at ff_hot, depending on the code state.

| Corner | Step next to VAREF (mV) | Smallest step (mV) |
|---|---|---|
| tt | 33.91 | 13.82 |
| ss_cold | 24.49 | 10.01 |
| ff_hot | 48.76 | 19.90 |
| ss_hot | 44.07 | 18.01 |
| ff_cold | 27.75 | 11.29 |
| ff_hot_low | 48.01 | 19.61 |
| sf | 33.59 | 13.70 |
| fs | 34.14 | 13.92 |
| ss_passive | 34.92 | 14.25 |
| ff_passive | 32.91 | 13.41 |

The steps grow with temperature and with the pull-down current, so the hot corners, where the bias current is highest, have steps about twice as wide as the cold ones.

After extraction, sign-off runs the trips bench on the quantizer with its TPM, the drivers and the bias generator, whose IB_TPM output sets the pull-down current (3.14 uA at ss_cold and 7.87 uA at ff_hot, extracted, so 6.3 and 15.7 uA per pull-down). In the run of 2026-12-21 it measured a worst step next to VAREF of 24.43 mV at ss_cold (rows need at least 15 mV) and a smallest step of 8.85 mV over 30 mismatch samples at tt (sample 30; the row needs more than 0). No unit was on with VOUT at VAREF in code state 0 at any corner.
