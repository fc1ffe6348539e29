# Invariants and open items

Sign-off judges DRC, LVS, extraction and the specification rows after extraction. Two checks belong to capstan itself: `capstan check`, which holds the sized and tiled LDO to its invariants, and the audit of `signoff/pending`, which keeps the project's own open items honest.

## capstan check

`make` runs the check after sizing and tiling, and `make check` runs it alone on what is already in `build/ldo`. It reads the trip-point table of the sizing run (`trips.txt`, every corner of the spec dict), runs the trips bench over the mismatch draw, reads the tiled power stage back from `mag/power_stage.mag`, and judges five invariants. `make check SAMPLES=0` (`capstan check -samples 0`) leaves out the draw, so the trip points come from `trips.txt` alone and the window deck runs only its nominal point at each corner. The planted swap of CMP1 and CMP2 uses it after `make netlist` has written `trips.txt` again from the patched sizes.

| Invariant | Holds when | Read from |
|---|---|---|
| monotonic_trips | every step between adjacent trip points is above 0 mV, in every code state | trips.txt at every corner, trips_mismatch.txt over the draw |
| assist_peak | the peak assist current lies within 10 % of I_D at every corner | the assist table, once the assist is sized |
| identical_units | every power unit has the same leaf, orientation and wiring as unit 0 | the tiled power stage |
| dref_below_varef | VDREF_L and VDREF_H both lie below VAREF | the spec dict |
| db_window | the effective DB window of every comparator stays open, its top lies at least 2 mV below the regulated VOUT and its bottom plus the wide step at least 5 mV above it | the window deck at every corner and over the draw, window.txt |

The mismatch draw runs the trips bench `mc_runs` times at tt with the kit's `_mismatch` model sections. Sample N uses seed `mc_seed + N - 1`, so the draw repeats exactly. As in the corner runs, each sample places the toggling trip point of every code state at the window centre by VTB before the trip points are read. This is what the trip-point modulator will do, so a comparator offset shows up in the steps and not as a shift of all four trip points.

The units are compared on the top cell's own paint, row by row. Metal that runs the full height of the stage (the VIN and VOUT buses with their via3) is common to all units and is left out. What remains in each row is the unit's gate line and its straps to the two buses. Magic writes merged paint as horizontal strips, which split differently at the ends of a bus, so the comparison is made on a canonical form of each layer and not on the rect lines of the file.

The window deck (`capstan/window.tcl`) runs once without mismatch at every corner of the spec dict, where it places Q for CMP0 at the window centre, and then `mc_runs` times with mismatch at every corner at that Q, sample N with seed `mc_seed + N - 1`. Both DREF inputs of the replicas sit on VOUT, so two sweeps of VOUT (step legs off, then on) give the effective trip point of every comparator and of its two replicas, each where the first inverter behind it crosses half the supply. Comparator and replica share VTB, so their trip points move together with Q and only the offset between them matters, which is why one Q serves all four comparators. The effective window of a comparator is VDREF_L and VDREF_H moved by its offsets to the low and high replica. The bias generator is left out of this deck, and IB_TPM of the bias sizing at that corner (`bias.txt`) feeds VTBN. The deck also keeps only the first stage of each driver, which sets the effective trip point in DC, and puts each replica's eight parallel enable switches into one device with a multiplier, so that their mismatch is drawn once per replica rather than per switch. Until the assist amplifier exists, the regulated VOUT is VAREF, so a window that holds gets the status partial, which is not a pass. The deck's report `build/ldo/window.txt` gives the offsets per corner, the least margin, the DREF pair that would give the largest least margin over this draw, and every margin.

The check writes `build/ldo/invariants.txt`, one line per invariant with its status (pass, fail, not_built or partial), the number of corners and samples it covers, and the worst value with where it was found. An invariant that is not built, or that holds only with a stand-in for a block that is not built, counts as failed. The check exits 1 when a failed invariant has no `capstan:invariants:` row in `signoff/pending`, and prints a listed one as a listed miss.

### Results

From `make` on `tests/cases/ldo.tcl`, 2026-12-20, 8-core development machine (schematic netlists):

| Invariant | Status | Worst | Where |
|---|---|---|---|
| monotonic_trips | pass | 8.50 mV | tt sample 22, code state 0, CMP2 to CMP3 |
| assist_peak | not built | | the assist is not sized |
| identical_units | pass | | 4 units of 19 punit_slice slices |
| dref_below_varef | pass | 4.00 mV | VDREF_H below VAREF |
| db_window | not built | | the DB replicas and the assist do not exist |

The smallest step at the corners is 10.62 mV (ff_cold), and over the draw 8.50 mV. The narrow steps spread by 1.7 to 2.0 mV (one sigma over the 30 samples) and the wide ones by 1.6 to 1.8 mV. We compare the CMP2 to CMP3 step with Pelgrom's law as a check on the draw itself. With the well on the source and both devices in weak inversion, the trip point moves by the sense threshold shift less the pull-down shift. The kit gives 2.2 mV um for PMOS and 3.9 mV um for NMOS, so a 0.5/1 sense leaf has 3.11 mV and a 1/2 pull-down leaf 2.76 mV. With 19 and 24 sense leaves and 4 pull-down leaves on each side, the step should spread by sqrt(3.11^2/19 + 3.11^2/24 + 2 x 2.76^2/4) = 2.17 mV. The draw gives 1.99 mV. Test check-8.1 holds the ratio between 0.6 and 1.4.

## Audit of the open items

`signoff/pending` is the one list of what is not met or not built. Sign-off audits its own rows (`ldo:` and `bias:`), and `tests/all.tcl` audits the `capstan:tests:` rows. Test audit-real in `tests/audit.test` audits the other `capstan:` rows against a catalogue of every item the plan names. A row under which nothing is open fails `make test` with "remove the row", and an open item without a row fails it with "has no row". A row it cannot decide fails too.

| Category | Items | Open while |
|---|---|---|
| sizing | power, comparators, tpm, db_controller, transient_detector, drivers, output_cap, assist, bias | `capstan/ITEM.tcl` does not define `::capstan::ITEM::size` |
| invariants | the five above | invariants.txt gives fail, not_built or partial |
| faults | swap_cmp12_invariant, swap_cmp12_ripple, halve_co, open_vo_strap, cut_punit_spacing, corner_search_best | no `[[fault]]` entry in `signoff/*.toml` carries its name (or its patch, where the entry has no name) |
| droop_estimate | ldo | `capstan/droop.tcl` does not exist, or `build/ldo/droop.txt` (written by `make droop` after `make signoff`) is missing, holds no corner, or shows a corner outside the bounds |
| views | verilog_a, symbol, datasheet | no file matches `views/*/*.va`, `views/*/*.sym` or `doc/datasheets/*.md` |
| crossings | ldo, bias | `doc/crossings.md` has no section `## ITEM` |
| review | design_review_table | `doc/design_review.rst` lacks a table row for one of DR-1 to DR-11 |
| study | droop_vs_co | `doc/studies/droop_vs_co.md` does not exist |
| variant | vin_0v9, six_units | `tests/cases/ldo_ITEM.tcl` does not exist |

Whether a fault with an entry is actually caught is sign-off's faults check, not the audit's. The audit reads `build/ldo/invariants.txt`, so `make test` needs a `make` first and fails without one.
