ignis-carry design review
=========================

The Design review of the ignis-carry plan lists the failing cases that were
found in the plan before any cell was drawn, each with the fix that the plan
took. This table keeps every finding in the project's own terms, with the test
or run that covers it now. A finding whose part is not built yet names, in
words, the part that will cover it, and signoff/pending holds that part as a
row under the key given in parentheses.

The figures in the failing cases (a charge error, counts of table entries,
minutes of run time and width ratios) come from that review, where they are
estimates and small ngspice runs. No run of this project has made them. The
project's own figures are in doc/reports/upset.md (critical charges and the
charge error of the upset bench, which steps at 2 ps) and
doc/reports/ci_budget.md (times), and each names the run that made it. The
sizing study's widths, finger counts and charges are in
doc/reports/sizing_study.md, which also names its run.

Severity is *serious* where the finding would have stopped the flow or let a
wrong figure through, and *minor* otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The block's flow was given the library through ADDITIONAL_LIBS, which
       the ihp-sg13g2 platform ignores, so synthesis found no ig\_ cell.
     - serious
     - The flow takes ADDITIONAL_TYP_LIBS (block/mac/config.mk).
     - The routed block: signoff's routed check finds every drawn cell in
       build/mac/6_final.odb.
   * - 2
     - The tree generator wrote undrawn cells into the block, so the central
       cells could never be routed first.
     - serious
     - The generator takes the list of drawn cells and builds the rest from
       kit gates.
     - tests/test_mac_tree.py, test_drawn_cells_used_and_undrawn_absent and
       test_cell_counts.
   * - 3
     - The writers wrote straight into the committed views, so the rebuilt
       check compared each file with itself.
     - serious
     - Every writer writes under build/views, and ``make views-commit`` copies
       the views over lef/, lib/ and verilog/.
     - signoff's rebuilt check, whose three entries compare build/views with
       the committed copies.
   * - 4
     - In the review's ngspice run, a 20 ps upset step integrated 2.1% too
       much charge at the slow corner, so the 1% charge check failed a
       correct bench.
     - serious
     - The upset step is at most 5 ps through the pulse; the bench uses
       2 ps over its whole window.
     - tests/test_upset.py, test_step_and_pulse (the step limit) and
       test_inverter_hand_case (the charge error of the hand case on
       sg13g2_inv_1 stays under 1%), and the rows charge_error_ig_xor2_1 and
       charge_error_ig_maj3_1 in signoff's spec check.
   * - 5
     - A specify delay taken at a small load fell below the slow corner's
       smallest table entry.
     - serious
     - Each specify delay is the typical delay at the grid's middle point, and
       the Verilog writer checks it against every corner.
     - tests/test_verilog.py (a value just below a corner's minimum fails),
       and signoff's liberty check.
   * - 6
     - A failed upset check made the bench exit non-zero, so planted bench
       faults showed as crashes.
     - serious
     - The bench exits non-zero only when ngspice fails or its input is
       missing or refused, and prints its checks as figures.
     - The faults upset_half_charge, upset_supply_strike and
       upset_wrong_polarity in signoff's faults check, caught by the rows
       charge_error_ig_xor2_1 and unmoved_ig_xor2_1 with the bench exiting 0.
       upset_supply_strike watched unmoved_ig_maj3_1 while the redrawn
       ig_xor2_1 held one threshold search of its own (finding 18); with the
       strike on the collecting drain that row is met again, and the fault is
       back on ig_xor2_1, the cheapest bench to run again.
   * - 7
     - Cutting ig_fa_1's inner carry node only in the schematic fails lvs,
       not logic.
     - serious
     - The fault's build remakes the layout from the patched schematic.
     - The fault fa_inner_carry_cut in signoff's faults check: its patch moves
       the gates of MN8 and MP8 from cob to CO, and its build (make layout
       lef) redraws the layout, so lvs passes and the logic check fails.
   * - 8
     - Striking every node toward the rail opposite its level pushes a
       PMOS-only node toward ground and gives a false upset.
     - serious
     - The strike direction follows the diffusions on the node.
     - tests/test_upset.py, test_kit_xor2_strikes_only_physical_directions
       (net5 of sg13g2_xor2_1 is only pulled up and net3 only pulled down)
       and test_direction_follows_diffusions.
   * - 9
     - One timing group for every side state of a compressor was estimated
       by the review at about 92 minutes of characterisation on 2 cores.
     - serious
     - Cells of more than three inputs get one group per input, output and
       sense, holding the slowest screened side state.
     - The characteriser's screened groups (doc/spec.rst, Characterisation
       runs) and tests/test_groups.py, which checks the screen and both groups
       of char_rcside_1 against hand values. Run on ig_cmp42_1's schematic at
       its chosen size, the screen kept every one of its 80 side states, so
       the groups save no transient there (doc/reports/ci_projection.toml).
       ig_cmp42_1 itself is not drawn yet (plan:cell:ig_cmp42_1).
   * - 10
     - In the review's run, a fixed 20 ps step put 10 of 196 table entries of
       sg13g2_xor2_1 outside 5% or 2 ps, all at 1 fF.
     - serious
     - The step is at most an eighth of the expected output slew and at most
       20 ps.
     - tests/test_measure.py (the step limit tests) and signoff's arcs check
       at the smallest load.
   * - 11
     - The compressor's upset bench was estimated by the review at about 71
       minutes on 2 cores.
     - serious
     - Each vector of a node is screened once at the node's lowest charge so
       far.
     - tests/test_upset.py, test_least_vector_in_both_orders. Each bench run
       prints its transient count, and doc/reports/ci_budget.md holds the
       benches' counts and times. ig_cmp42_1 is not drawn yet, so the
       compressor's own time is an estimate (plan:budget:ci_minutes).
   * - 12
     - The review estimated that the 1.5 and 2.5 critical-charge targets cost
       about 1.65 and 3 times the kit's widths, so most devices become two or
       three fingers.
     - serious
     - The sizing study reports fingers and widths next to each critical
       charge.
     - The sizing study (``make study``, doc/reports/sizing_study.md) and
       the chosen sizing in doc/spec.rst (Sizing). ig_xor2_1 needs about 1.8
       times the kit's common widths (0.74 and 1.12 um) for 1.5 times the
       kit's worst node: the study predicts 1.49 at 1.76 times and 1.66 at 2
       times, at the typical corner. tests/test_study.py covers the scaler,
       the width estimate and the choice rule.
   * - 13
     - With full-height drain straps, internal Metal2 can cover the tracks
       that the router needs to reach a Metal1 pin.
     - serious
     - Every pin offers two access points on the router's grid with no OBS
       above them, and internal Metal2 leaves each point's track free on one
       side. The LEF writer refuses a pin without two such points.
     - tests/test_lef.py, test_pin_under_obs_fails,
       test_two_points_pass_one_fails and the Metal2 track tests, and the
       routed block.
   * - 14
     - lclayout's gate pitch puts pins off the track grid, and its fixed
       contact count leaves wide drains short of contacts.
     - minor
     - Pins are judged by access points, and a cell that lclayout cannot make
       clean goes to the klayout.db route.
     - doc/reports/layout_routes.md. The drain_contacts rows wait for the
       spacing bench (plan:bench:spacing).
   * - 15
     - Removing one of several contacts of a drain leaves it connected, so lvs
       cannot see it.
     - minor
     - The fault names the spec row drain_contacts_ig_maj3_1.
     - Not built yet: the spacing bench and the fault
       (plan:fault:maj3_drain_contact).

Earlier cases
-------------

These two cases were raised by an earlier round of the review, which the
current Design review of the ignis-carry plan no longer lists. The project
keeps them, numbered E1 and E2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A compressor's Liberty that holds only the slowest side state makes
       hold analysis optimistic: a flop, ig_cmp42_1, flop path can capture the
       wrong value in the fastest state while the timing tool reports positive
       hold slack.
     - serious
     - Cells of more than three inputs also get a timing group with the
       fastest side state at each point, screened the same way, so hold uses
       that table. Cells of up to three inputs already have one group for
       every side state, so both the fastest and the slowest delay are in
       their Liberty.
     - The characteriser writes the fast group, whose condition covers the
       states kept as fastest (tests/test_groups.py, on char_rcside_1). It
       reaches a Liberty of the library once ig_cmp42_1 and ig_pg_1 are drawn
       (plan:cell:ig_cmp42_1, plan:cell:ig_pg_1).
   * - E2
     - An input that feeds a pass gate is restored by an ideal source in the
       upset bench, so the bench overstates the critical charge of a node
       behind the pass gate.
     - serious
     - Every input port of an ig\_ cell connects to transistor gates only, and
       the upset bench fails a netlist in which an input port touches a source
       or drain.
     - The rule is in the schematics section of doc/spec.rst.
       tests/test_upset.py, test_passgate_bench_exits_nonzero, runs the
       bench on tests/cases/cells_passgate.cdl, which must exit non-zero
       with the message.

Findings of the second round: the upset bench that stops once decided
---------------------------------------------------------------------

The second round (Design review of the ignis-carry plan, Second round) read
the change that stops each upset run once decided. The bench as built now
takes every fix; the runs that measured its figures are named in
doc/reports/upset.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - An unsettled count that holds the struck node to its operating point
       flags every miss on a stack node, whose level is set by leakage and
       creeps back over nanoseconds.
     - serious
     - A run that reaches the window's end is unsettled only with an output
       more than 5% of VDD from its operating point, or with the struck piece
       still past VDD/2 toward the other rail. A miss's decision time is
       measured on the outputs.
     - tests/test_upset.py, test_recorded_stack_node_miss_is_settled (the
       recorded misses of ig_xor2_1's stack node net_5_505_0_48 under A0B1,
       tests/cases/upset_stack_miss.log, and the same run with its output
       off by more than 5%) and test_unsettled_just_past_each_limit. The rows
       unsettled_ig_xor2_1, unsettled_ig_maj3_1 and unsettled_ig_fa_1 in
       signoff's spec check.
   * - 17
     - A struck piece chosen by the strike's diffusion does not exist when a
       wrong-polarity strike hits a PMOS-only node toward ground, so the
       bench would raise instead of counting unmoved.
     - serious
     - A strike toward ground goes on the piece with the most NMOS
       diffusion, toward VDD on the most PMOS diffusion, and a net with none
       of that type on its largest piece.
     - tests/test_upset.py, test_strike_goes_on_the_collecting_drain and
       test_wrong_polarity_strike_gives_an_unmoved_figure (net5 of
       sg13g2_xor2_1 struck toward ground gives a move figure). The fault
       upset_wrong_polarity, caught by unmoved_ig_xor2_1 with the bench
       exiting 0.
   * - 18
     - A run stopped at a move of VDD/2 and judged again by a moved check at
       the same VDD/2, from an operating point printed by another deck, can
       read unmoved at its critical charge.
     - serious
     - The deck prints what ended each run, and a run stopped on the move
       counts as moved. The stop is written from the struck piece's level
       toward the other rail, never from the strike's sense.
     - tests/test_upset.py, test_run_stopped_on_the_move_counts_as_moved,
       test_stop_is_written_from_the_level_not_the_strike and
       test_move_counts_only_toward_the_other_rail, and the fault
       upset_wrong_polarity.
   * - 19
     - ngspice keeps every stop until it is deleted, so one vector's stop
       ends the next vector's run before the strike.
     - serious
     - Every run deletes the stops before it sets its own, and the reading
       refuses a run that ends before the strike.
     - tests/test_upset.py, test_every_run_deletes_the_stops_before_setting_its_own
       and test_runs_of_opposite_output_levels_get_past_the_strike, which runs
       sg13g2_inv_1's output under A0 and A1 in ngspice and shows that the
       same deck without the deletions is refused.
   * - 20
     - The whole CI run with the stop still came to 80 to 90 minutes on 2
       cores on paper, and each upset fault measures its cell and the anchor
       again at both corners.
     - serious
     - Later vectors of a node are halved only to the first search's
       resolution (500 fC / 2^13, 0.061 fC), and the budget is recomputed
       over the whole run for the four central cells.
     - tests/test_upset.py, test_later_vector_halves_only_to_the_resolution.
       doc/reports/ci_budget.md holds a 2-core clean run and the projection
       for the four central cells, and signoff/pending carries the budget
       row (plan:budget:ci_minutes).

Findings of the fourth round: the route's widening, the budget's goals and the bench rows in the lock
-----------------------------------------------------------------------------------------------------

The fourth round (Design review of the ignis-carry plan, Fourth round) read the
change to the layout route and the budgets, and the unsettled and window rows
that the locked limits now hold. Finding 26 is fixed. The others wait for the
issues that rework the route and the CI budget, and each names the pending row
that carries it until then.

The third round (findings 21 to 25) reviewed the Yosys map for a user's flow,
which is not built yet. Its findings join this table with the map.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The locked limits now hold unsettled_CELL and window_CELL, which
       signoff/ignis.toml also held for the three drawn cells, so ``signoff
       validate`` stopped with "needs a name of its own".
     - serious
     - The project holds the new copy of the locked limits, signoff/ignis.toml
       keeps no rows of those names, and the Critical charge section of
       doc/spec.rst says that the lock holds them.
     - ``signoff lock`` and the whole signoff run in ``make test``, where the
       locked rows unsettled_CELL and window_CELL of the three drawn cells
       are met.
   * - 27
     - Widening only the steps where clashes remain stalls on ig_fa_1, so a
       central cell would have no layout.
     - serious
     - Where a round leaves clashes only on steps already widened, the route
       widens every step as it does today, and the route record names the
       rule that closed the cell.
     - Each cell's route record (build/layout/CELL.route.json) names the
       rule that closed it and the steps that it widened, and
       doc/reports/layout_routes.md gives both; tests/test_layout.py covers
       the fall back to every step when clashes remain only on widened
       steps. ig_xor2_1 and ig_maj3_1 close at the densest pitch. ig_fa_1
       falls back by that rule and takes the result as its own route setting,
       with the reason in its CELL.toml (ignis:spec:width_ig_fa_1).
   * - 28
     - With every stage at its goal, the four central cells still come to
       about 63 minutes on 2 cores and the ten first-release cells to 70 to
       80, so the goals could not meet the budget.
     - serious
     - The goals are set from a ten-cell total of at most 60 minutes:
       characterisation at most 0.3 of today's core-seconds a table point,
       the upset bench at most 0.5.
     - doc/reports/ci_budget.md gives the cost of each cell and the
       projections for the four central and the ten first-release cells from
       measured costs. Both stay over 60 minutes, and plan:budget:ci_minutes
       gives the figures and the next lever.
   * - 29
     - The first characterisation lever, a window taken from the neighbouring
       point, is what the decks already do, and ending a transient once
       settled saves at most about 27% on ig_fa_1, so the goal had no lever
       that reaches it.
     - serious
     - The levers are stated again from what remains: a step that grows only
       where nothing moves, a transient that ends once settled, and a
       point's settling scaled from a neighbour at a similar load, chosen
       after a profile of one transient.
     - doc/reports/char_profile.md profiles ig_fa_1's first arc at both
       corners: up to 15.5% of a transient's supply energy is drawn after
       every output has settled, so ending it then would cut the energy
       tables. Trial decks on that arc at typ_1p20V_25C, which ran each edge
       from its own operating point and ended it once settled, moved 76 of
       its 392 delays, slews, energies and capacitances beyond 1% or 0.5 ps,
       and a maximum step of 10 times the edge step with a charge tolerance
       of 1e-16 C moved 136, so
       neither was taken. KLU was, with every table of the three drawn cells
       unchanged within 1% or 0.5 ps. A step that grows only where no output
       moves needs a step rule that ngspice's tran cannot express, and is the
       next lever (plan:budget:ci_minutes).
   * - 30
     - The compressor's characterisation estimate counted each edge as a
       transient but priced two-edge transients, so its 73.7 minutes and the
       126.5-minute total were not a measurement.
     - serious
     - The compressor is characterised once on its schematic at its chosen
       size, at both corners on 2 cores, and scaled by an
       extracted-to-schematic ratio measured on ig_fa_1 with the same code.
     - doc/reports/ci_projection.toml holds both runs of ig_cmp42_1's
       schematic and the ratio measured on ig_fa_1, each with its run
       (plan:budget:ci_minutes, plan:cell:ig_cmp42_1).

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Each point's second input edge started before a floating stack node
       had settled, so delays of ig_fa_1 and ig_xor2_1 read up to 12% fast.
     - serious
     - Each input edge runs from its vector's DC operating point.
     - tests/test_settled_start.py, at both corners.
   * - P2
     - The documents called ig_cmp42_1's schematic sized, but it is the sizing
       study's base.
     - minor
     - The Schematics section, the README's Cells table and the cell's pending
       row say so.
     - No test; a change to the documents alone.
