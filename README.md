# capstan

capstan sizes, tiles and checks an analog-assisted inverter-based digital LDO on the IHP SG13G2 PDK. It reads a regulator specification (a Tcl dict, see `tests/cases/ldo.tcl`), sizes each block by ngspice simulation at every corner of the spec, writes one SPICE file per cell, tiles hand-drawn Magic leaf cells into block layouts, and hands the result to the sign-off command. The LDO follows the architecture of "A Sub-1V Analog-Assisted Inverter-Based Digital Low-Dropout Regulator with a Fast Response Time at 25mA/100ps and 99.4% Current Efficiency" (section II).

This release builds the fast loop as one cell (the four split-biased comparators of the dynamic-step quantizer with their step legs, the drivers, the power stage of four identical PMOS units and the output capacitor C_O tiled from MIM units), the trip-point modulator with its 12-bit code Q inside the quantizer, the DB replicas that judge each comparator's trip point against the DREF window, and the constant-gm bias generator, which is signed off on its own. The double-bound controller and the transient detector exist as Verilog with an Icarus Verilog testbench, and the tool sizes the controller's step schedule. Sign-off runs the droop and overshoot benches on the extracted fast loop. `doc/fast_loop.md` describes the comparators, drivers, power stage, the fast loop cell and its benches, `doc/tpm.md` the trip-point modulator, `doc/output_cap.md` the output capacitor, `doc/db_controller.md` the controller, the detector, the DB replicas, the window over mismatch and the recovery measure, `doc/bias.md` the bias generator, `doc/crossings.md` the runs at the crossings of the corners, `doc/checks.md` the invariants and the audit of the open items, `doc/faults.md` the planted faults and `doc/design_review.rst` the findings of the design reviews.

## Tools

| Tool | Use |
|---|---|
| tclsh 8.6 with tcllib | the sizing tool and its tests |
| ngspice 45 with the kit's OSDI models | every simulation |
| Icarus Verilog | the controller's testbench, and its model in ngspice through d_cosim |
| Magic | leaf cells and tiling |
| netgen, KLayout | used by the sign-off command for LVS and DRC |
| OpenVAF | compiled models of the kit |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows after extraction |

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2`. Only a run of `signoff` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

## Use

On a fresh machine, from the repository root:

    make          # sizes, tiles and checks the LDO of tests/cases/ldo.tcl into build/ldo
    make test     # the project's own tests, after make

`make` runs three steps, which can also be run alone: `make size`, `make layout` and `make check`. `make check` runs the trips bench over 30 mismatch samples at tt and the window deck over 30 samples at every corner, and judges the invariants (`doc/checks.md`). It exits 1 when an invariant fails that `signoff/pending` does not list. After a change to `build/ldo/sizes.tcl`, `make netlist` writes the netlists and the trip points at the sizing corners again without sizing anything, and `make layout TILE="output_cap fast_loop"` tiles only the named scripts of `layout/`. `make check SAMPLES=0` judges the invariants without the mismatch draw. The planted faults use these to rebuild only what they touch (`doc/faults.md`). `make test` includes the audit of `signoff/pending`, which reads the invariants report, so it needs a `make` first. The audit also reads `build/ldo/droop.txt` and counts the droop estimate as open until `make signoff` and `make droop` have written it with every corner within bounds. `make mixed` runs the DB loop at tt, the TPM and the DB replicas at transistor level with the controller's Verilog through ngspice's d_cosim, and writes `build/ldo/mixed.txt`, which `make test` judges. `make signoff` runs `signoff run signoff/ldo.toml` and `signoff run signoff/bias.toml` on what `make` built. After it, `make droop` compares the droop of each sign-off run of the droop bench with the estimate dI x T_R / C_O and writes `build/ldo/droop.txt`.

Results of `make` are in `build/ldo/`:

| File | Contents |
|---|---|
| power.txt | I_D at every corner |
| drivers.txt | driver stages, static current, gate levels and turn-on delay at every corner |
| speed.txt | the pull-down current chosen for CMP0's delay, per corner |
| quiescent.txt | the quiescent current table at ff_hot and 9 mA, against 183 uA |
| bias.txt | bias generator currents, mirror errors and start-up at every corner |
| bias_operating.txt | VDS minus VDsat of every bias device at ss_cold and 0.95 V |
| tpm.txt | the Q range table of the trip-point modulator |
| output_cap.txt | the unit count of C_O and its capacitance at each cap corner |
| trips.txt | trip points of every code state at every corner |
| trips_mismatch.txt | the same over the mismatch samples at tt |
| window.txt | offsets of every comparator against its replicas, and the margins of the DB window, over the draw at every corner |
| db_controller.txt | the controller's step schedule and its worst cycle count at every corner |
| invariants.txt | one line per invariant, with its worst value and where |
| droop.txt | simulated droop against the estimate at every sign-off corner, from `make droop` |
| mixed.txt | the DB loop at tt: start and held code, cycles, and the cycle model's count, from `make mixed` |
| sizes.tcl | counts for the tiling |
| spice/ | one netlist per cell |
| mag/ | tiled blocks |

## Layout of the repository

| Path | Contents |
|---|---|
| capstan/ | the Tcl tool, one file per step |
| rtl/ | Verilog of the DB controller and transient detector, with its testbench |
| cells/ | hand-drawn Magic leaf cells |
| layout/ | Magic Tcl tiling scripts and the strap geometry |
| benches/ | ngspice testbenches used by the tool and by sign-off |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | tcltest files, own cases in cases/, planted faults in faults/ |
| views/ | committed netlists, equal to the rebuilt ones |
| doc/ | design notes and run times |
