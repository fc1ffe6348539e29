Design review
=============

The plan went through four design reviews, the first before design work began, the next two while the fast loop was sized, and the fourth after the first extracted fast loop missed the droop row and its sign-off outgrew the run-time budget (see "Design review of the plan" in the shared documents). This table keeps each finding with the case that failed, the fix that went into the plan, and the test or run that shows it in this repository. Where the part that would show it is not built yet, the row says so and names the open item in ``signoff/pending`` that keeps it.

Figures quoted here come from ``make`` on ``tests/cases/ldo.tcl`` (schematic netlists) and from ``signoff run signoff/ldo.toml`` (extracted netlists), run on 2026-12-20, and for the controller, the replicas and the window on 2026-12-21, on the 8-core development machine.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 7 7 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - With the assist gate held 0.1 V above VSS a power unit gives only 0.68 I_D at ss_cold (0.78 at tt, 0.84 at ff_hot). At 9 mA and ss_cold the assist tops out near 1.6 mA against about 2.0 mA needed, so unit 3 toggles and ripple fails.
     - The amplifier gets an output stage that pulls the assist gate within 30 mV of VSS, and the assist device is the power unit's leaf with about 10 % more width, sized so that the peak lies within 5 % of I_D at every corner.
     - Not built. The assist amplifier and device do not exist, so ``capstan check`` reports the assist-peak invariant as not built (``capstan:invariants:assist_peak``). The assist bench rows are ``ldo:spec:assist_peak`` and ``ldo:spec:assist_peak_mismatch``. The judgement itself is tested in ``tests/check.test`` with peaks of 0.89 and 1.11 I_D.
   * - DR-2
     - high
     - Four 65 um units at ss and 0.95 V carry 9.31 mA at -40 C but 8.91 mA at 125 C, below the 9 mA load.
     - The tool sizes the unit at every corner of the spec, slow and hot included, with the strap IR drop and 10 % margin.
     - The power step of ``make``. It chose 19 slices (W = 76 um), and the weakest corner is ss_hot with 2.578 mA per unit against 2.475 mA needed (``build/ldo/power.txt``). Tests power-2.1 to power-2.4 feed the weakest corner in both orders and just past the need, and power-3.1 compares I_D at tt with the measured current density. The 9 mA steady run in the crossings is not done yet (``capstan:crossings:ldo``).
   * - DR-3
     - high
     - With the assist off VOUT swings around the toggling trip point asymmetrically, so its mean sits about 15 mV above it. A controller that puts the mean in the window leaves the next trip point within 5 mV of VAREF, and the loop hunts at 9 mA.
     - The DB controller judges the trip point itself, not VOUT. The edge-strobed comparators of the first fix were replaced by static replica pairs after R2-2. The step next to VAREF keeps at least 5 mV on each side.
     - Partly built. The step next to VAREF is sized at every corner, and sign-off measured at least 21.87 mV (ss_cold, extracted, with the bias generator setting the pull-down current) against the 15 mV floor of row trip_step. The controller judges the trip point from the DB replicas (``rtl/db_td.v``, cell ``db_replicas``), and the window invariant of ``capstan check`` judges both margins over 30 samples at every corner. 1,239 of 1,240 comparator samples hold them, and the worst misses by 0.62 mV (``doc/db_controller.md``, ``capstan:invariants:db_window``). The recovery runs at 5 and 9 mA need the whole LDO (``ldo:spec:recovery``).
   * - DR-4
     - high
     - A unit toggles every 9 to 13 ns after a 1 to 9 mA step. With T defined as a recent VG change, T never falls, and the last VG edge of a good take-over sets it again, so READY chatters.
     - The hold clears T, and the detector ignores VG edges for a blanking time longer than the assist take-over at ss_cold. R2-1 later changed when a VG edge sets T.
     - The hold clears T and blanking ignores the gates in ``rtl/db_td.v``. Bench cases first_step and step_in_blanking of ``tests/rtl.test`` end with READY high and nothing restarting after the hold. The blanking count is not sized against the assist's take-over yet (``capstan:sizing:transient_detector``), and the recovery bench that counts VG edges after the last READY rise is not built (``ldo:spec:recovery``).
   * - DR-5
     - high
     - After READY the assist pulls VOUT to 0.800 V, 4 mV above VDREF_H, so a recovery that asks VOUT to stay in the window never passes on a correct design.
     - Recovery ends at the READY rise that is followed by no READY fall and no VG edge after blanking, with VOUT within 16 mV of VAREF at the end of the run (as revised by R3-1). The 9 to 1 mA step has its own overshoot bench.
     - ``capstan/recovery.tcl`` and ``tests/recovery.test``: a known recovery of 300.05 ns is measured within 0.1 ns, and a chattering READY gives no value. The recovery bench that will run the measure is not built (``ldo:spec:recovery``).
   * - DR-6
     - high
     - At ss_cold and 0.95 V a single-stage amplifier with an NMOS pair and a PMOS mirror has about 44 mV across its devices and a gain near 1.9. Its output cannot go below about 0.44 V, which costs about 200 mV of VOUT over the load range.
     - An NMOS-input folded or two-stage amplifier with a rail-to-rail output stage, its current set from the loop gain at the lightest load, and a binding phase-margin row at 0, 0.5, 5 and 9 mA.
     - Not built. The assist amplifier, its operating-point run at ss_cold and the loop bench do not exist (``capstan:sizing:assist``, ``ldo:spec:assist_stability``).
   * - DR-7
     - high
     - A free-running controller of 24 flops draws about 44 uA at ff_hot and the DB comparators two more copies of I_REF, so the total passes 213 uA and efficiency at 9 mA falls below 98 %.
     - The clock is gated while READY is high, the DB replicas are biased only while T is high, and the budget was redrawn to 166 uA.
     - Partly built. The clock gate is in ``rtl/db_td.v``, and the replicas of ``db_replicas`` carry no current while EN (T) is low, because switches open their pull-down path and a NAND with EN buffers their outputs. The four comparators draw 20.34 to 28.20 uA from VOUT at ff_hot with the bias generator's 6.30 uA pull-down current there (trips bench, schematic, ``build/ldo/trips.txt``) against their 36 uA share. The bias generator alone draws 44.67 uA from VIN at ff_hot (``build/ldo/bias.txt``) against its 20 uA share, because its two outputs of 4 uA at tt and its core follow the PTAT reference current. The steady bench at 9 mA, which prints the whole VIN current, is not built (``ldo:spec:efficiency``, whose reason carries the bias figure).
   * - DR-8
     - medium
     - Because the units are identical and the controller searches Q again, a swap of CMP1 and CMP2 may leave no ripple. Halving C_O raises the droop past 150 mV only with a loop delay above about 1.35 ns, and halving only the netlist changes nothing after extraction.
     - The swapped trip points are tabulated before the ripple entry is added. halve_co halves c_out in the spec dict and rebuilds (changed by R4-5). A fault that escapes stays listed, and no design is weakened to catch one.
     - Partly built. The swapped trip points at the sign-off corners are in ``doc/faults.md``, and ``swap_cmp12_invariant`` is caught by ``capstan check`` in sign-off's faults check. ``swap_cmp12_ripple`` waits for the steady bench (``capstan:faults:swap_cmp12_ripple``). The patch of ``halve_co`` and its hand calculation (234 mV at ss_cold with the sized delay) are in ``doc/faults.md``, and its entry waits until the clean fast loop meets the droop row (``capstan:faults:halve_co``).
   * - DR-9
     - high
     - About 30 transient runs of 8 minutes each are 240 core-minutes, or 120 minutes on 2 cores, and a single 2.5 us step run alone would take about 36 minutes.
     - The step bench is split into droop, overshoot and recovery, regulation runs short warm-started load points, and each run has a budget of 3 core-minutes (10 for recovery).
     - ``doc/runtime.md`` gives the CPU time of every sign-off item and of ``.ci/run`` on 8 and on 2 cores. Each droop and overshoot run now takes 23 to 27 CPU-seconds, against its 3 core-minutes. The steady, regulation and recovery benches are not built yet (``ldo:spec:ripple``, ``ldo:spec:load_regulation``, ``ldo:spec:recovery``), so the budget is not shown whole.
   * - DR-10
     - medium
     - 200 pF needs about 24 MIM devices and 139,000 um2 of Metal5, which is 87 % of the 160,000 um2 area row, while a finished tile allows at most 60 % Metal5.
     - The ldo cell is a macro, not a finished tile. Its Metal5 density goes in the datasheet, and the area row stays a stretch row.
     - Partly built. The MIM tiling gives 24 units in a cell of 385 um x 385 um with 140,879 um2 of Metal5, 95 % of the cell (``doc/output_cap.md``). The density of the whole ldo cell waits for the datasheet (``capstan:views:datasheet``).
   * - DR-11
     - medium
     - A 33 mV shift at about 0.02 mV per LSB takes about 14 decisions, and at four samples per decision that is 84 of the 100 cycles in 1 us.
     - The step of Q doubles while the trip point stays on one side and shrinks when it crosses. The tool sizes the schedule for 50 cycles at the worst corner. R2-3 and R3-3 changed how a decision is made.
     - The size step picks S_START and S_MAX from the Q range table with a cycle model of the controller, and prints the worst count at every corner (``build/ldo/db_controller.txt``, 44 cycles at ff_hot on 2026-12-21). Test rtl-3.1 holds the model against the Verilog testbench's first_step. The recovery bench that would show it at transistor level is not built (``ldo:spec:recovery``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 7 7 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - Once READY is high, a later load step never sets T, because T was set only by a VG edge while READY was low and nothing else cleared READY. The clock stays gated, Q keeps the old load's value and a unit toggles for good.
     - Any VG edge outside the blanking time sets T whatever READY is, and T clears READY. The recovery bench starts from a settled state with READY high.
     - Bench case second_step of ``tests/rtl.test``: a second load step after the blanking count sets T and the controller holds again. The recovery bench is not built (``ldo:spec:recovery``).
   * - R2-2
     - high
     - Edge-strobed DB comparators sample a comparator delay after VOUT crosses the trip point. At ff_hot with VOUT falling at 23 mV/ns the sample lands far below the trip point.
     - The trip point is judged statically by a replica pair of the comparator being placed, with sources at VDREF_H and VDREF_L.
     - Shown on the sized quantizer (schematic, ff_hot, code state 0): CMP0's output crosses half swing 2.79 ns after VOUT crosses its 793 mV trip point, with VOUT at 728.8 mV. The run is below. The replica pairs are the cell ``db_replicas``, through drc, lvs and pex in sign-off, and the mixed-signal check of ``doc/db_controller.md`` shows Q held with CMP0's replicas reading inside the window.
   * - R2-3
     - medium
     - A load that one unit matches exactly leaves VOUT resting between two trip points with nothing toggling, so an edge-strobed controller never decides.
     - One decision per read of the static replicas while T is high, so no comparator edge is needed.
     - Bench case matched_load of ``tests/rtl.test``: after the first edges nothing toggles, and the controller still holds with the trip point in the window.
   * - R2-4
     - high
     - Gating the clock at the hold stops a blanking counter on CLK at its first count, so the detector ignores every later VG edge.
     - The clock runs until the blanking count has ended.
     - Bench cases second_step and step_in_blanking of ``tests/rtl.test``: a step after the count restarts the controller, and one inside it is caught when the count ends.
   * - R2-5
     - medium
     - Offsets of the DB thresholds and the amplifier can close the 6 mV window or put its top above the regulated VOUT.
     - A fifth invariant over 30 mismatch samples: the effective window stays open and its top lies at least 2 mV below the regulated VOUT.
     - ``capstan check`` runs the window deck at every corner over 30 samples and judges the invariant (``build/ldo/window.txt``). VAREF stands in for the regulated VOUT until the amplifier exists, so the row ``capstan:invariants:db_window`` stays.

Review of the revised controller
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 7 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - high
     - At tt 9 mA is almost exactly two units, so VOUT rests 3.3 mV above VDREF_H at the hold and the recovery measure gave no value for a working design.
     - Recovery ends at the READY rise with no later READY fall and no VG edge after blanking, with VOUT within 16 mV of VAREF at the end.
     - ``tests/recovery.test``: a matched load resting 3 mV above the window and a toggle inside the blanking time both give a value. The recovery bench is not built (``ldo:spec:recovery``).
   * - R3-2
     - high
     - Comparator and replica differ by 2.7 mV (one sigma), so in 9 or 10 of 30 samples the window top sits more than 2 mV high.
     - A two-sided fifth invariant, and a choice among matched leaves, a narrow re-centred window and a learned correction, made from that invariant and the droop row together.
     - The narrow re-centred window was chosen (``doc/db_controller.md``), with four copies of the replica buffer's input branch. The two-sided invariant runs in ``capstan check`` over 30 samples at every corner, and one of 1,240 comparator samples misses it by 0.62 mV (ff_hot, the two replicas of CMP0 close the window). The row ``capstan:invariants:db_window`` stays for that sample and for the amplifier's offset.
   * - R3-3
     - medium
     - A replica 1 mV past its threshold takes 11.2 ns to resolve at ss_cold, longer than the 10 ns clock, so the controller holds on a half-settled pair.
     - Near the window the controller decides every second cycle and holds only after two in-window reads at an unchanged Q.
     - Bench case slow_replicas of ``tests/rtl.test``, with replicas that resolve 12 ns after VTB moves.
   * - R3-4
     - low
     - With no VG edge since T was set, the highest-index comparator whose unit is off is CMP3 in almost every code state, so the search first moves Q the wrong way.
     - The lowest-index comparator whose unit is off is placed.
     - Bench cases start_low (0.5 mA, no unit on) and matched_load of ``tests/rtl.test``.

Review of the run-time budget and the droop revision
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 7 28 28 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - high
     - I_REF must stay at or above 5 uA at every corner and the constant-gm core spreads 2.4 times, so the generator alone takes about 33 uA at ff_hot against a 20 uA share. With the comparators left at 66.4 uA the quiescent table came to about 195 uA, 97.9 % at 9 mA.
     - The table is redrawn with 35 uA for the generator, 50 uA for the comparators (12.5 uA per pull-down at ff_hot), the TPM replica at half, and 50 uA left to the assist.
     - Not built. The size step writes the quiescent table at ff_hot and 9 mA and judges it against 183 uA (``build/ldo/quiescent.txt``, 179.4 uA with the comparators still at 66.5 uA and 30 uA left to the assist), but the redrawn shares are not sized yet. The steady bench that measures the efficiency at 9 mA is not built (``ldo:spec:efficiency``).
   * - R4-2
     - high
     - The warm start of the overshoot deck held 1 of 2 units at 9 mA at tt and none of 3 at ss_cold, so in the ldo the units would switch, wake the controller and turn a quiet bench into a clocked recovery run past signoff's 30-minute limit.
     - The warm start sets the code state of the load by initial conditions on the drivers, prints held_units, fails on a mismatch, and the steady run ends at a fixed 150 ns.
     - The droop and overshoot decks set the units of the code state by ``.ic`` on the drivers of the fast loop and fail the run with an error line when the units held just before the step differ from the code state. In the sign-off run of 2026-12-21 the overshoot deck held 2, 3 and 1 units at tt, ss_cold and ff_hot, the code states of 9 mA, where the former deck had held none. The steady bench is not built (``ldo:spec:ripple``, ``ldo:spec:efficiency``).
   * - R4-3
     - high
     - Scaled from the fast loop's 50 s per 61 ns at tt, a microsecond of the composed recovery bench costs about 14 minutes at tt and 53 at ss_cold, about 80 core-minutes over three corners against a 20 core-minute line.
     - A 1 ns step for the recovery bench, its own minutes, a budget checked against one timed composed run at tt, and a shorter recovery by design if ss_cold does not fit.
     - Not built. The recovery bench is not written (``ldo:spec:recovery``). ``make mixed`` times the DB loop at tt through d_cosim and records the analysis time in ``build/ldo/mixed.txt``, and that loop does not hold yet (``capstan:tests:mixed-1.2``).
   * - R4-4
     - high
     - The tiling reads the comparators' leaf counts only under ``make layout``, and signoff extracts the layout, so a swap planted on the netlists alone leaves the extracted quantizer unswapped and the ripple row passes.
     - swap_cmp12_ripple and halve_co rebuild the netlists and retile the cells that hold the changed leaves.
     - Not built. Both patches are planted on ``build/ldo/sizes.tcl``, which the tiling reads, and ``make netlist`` with ``make layout TILE=...`` rebuilds only the cells concerned (``doc/faults.md``). The ripple entry waits for the steady bench (``capstan:faults:swap_cmp12_ripple``).
   * - R4-5
     - medium
     - Once the tool takes its delay target from droop_max and C_O, half of c_out asks for 1.71 ns at ss_cold, below the comparator and driver delay, so the tool stops on c_out and signoff counts the failed build as no catch.
     - halve_co halves the MIM unit count in the written sizes and retiles output_cap and the cells above it, and a tool test shows that a c_out of 100 pF stops the tool with c_out named.
     - Partly built. ``tests/faults/halve_co.patch`` halves ``cap_units`` in the written sizes and says how its entry rebuilds. The entry waits until the clean fast loop meets the droop row (``capstan:faults:halve_co``). The tool does not take its delay target from droop_max and C_O yet, so the c_out test is not written.

R2-2 was run from the repository root after ``make`` with the kit's ``.spiceinit`` copied into ``build/review``::

    PDK=ihp-sg13g2 SPICE_USERINIT_DIR=build/review ngspice -b tests/cases/review_strobe_lateness.sp
