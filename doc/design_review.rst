.. ----------------------------------------------------------------------------
.. design_review.rst : review findings and the tests that cover them
.. ----------------------------------------------------------------------------

=============================================
Design review of the 8T bitcell and DOE flow
=============================================

1. Scope
========

This table follows the findings DR-1 to DR-11 of "Design Review of the Sizing
Flow and 8T Bitcell Plan", section 2, the cases of the second review of the
plan, the cases of the review of the signed-off cell, the findings DR-19
and DR-22 to DR-35 of the same review's sections 6 and 7, and DR-36 to DR-44
of its sections 8 and 9, and the findings of the review of commit fd2866d
(section 8). Each row gives the failing case in short, its severity, what the project
did about it, and the test or run that covers it. A row is open where that test
or run does not exist yet. Runs named as ``signoff run`` are the whole run of
``signoff/sram8t.toml`` that CI makes, and its items are named as they appear
in the report.

2. Findings of the first review
===============================

The findings are listed below in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Process corners as three independent levels have no library at most
       hypercube points, and the five libraries alone make the nproc and pproc
       squares equal.
     - high
     - nproc and pproc are continuous, and ``doe::corner_include`` writes a
       corner that interpolates the kit's corner library per device type.
     - ``make test``, doe_corner.test (the five libraries and an ngspice
       operating point at sf) and the rank cases of doe_fit.test.
   * - DR-2
     - The smaller of two lobes or sides has a kink at zero mismatch that no
       polynomial follows.
     - high
     - The hold bench prints snm_q0 and snm_q1 and the write bench wm_q and
       wm_qb beside their minimum, so each side can be fitted on its own.
     - The bench half is in ``signoff run`` (spec item hold_snm, write_margin).
       ``make test`` covers the smaller-of helper and the held-out check of the
       smaller side (doe_rules.test smaller_both_orders, doe_fit.test
       table_fit_sides) and the smoke study's per-side models (doe_study.test
       smoke_study_runs). ``make doe`` on a clean clone of commit 64bcb40 fitted
       snm_q0, snm_q1, wm_q and wm_qb apart, and the smaller of each pair of
       side models met the smaller simulated side within 6.8 % (snm) and
       4.2 % (wm) of its spread. Open for the Monte Carlo ratio of the
       analyses.
   * - DR-3
     - Threshold offsets alone give too small a read-current spread against
       the kit's mismatch library.
     - high
     - The runner applies threshold (dvt) and current-factor (dbeta) offsets
       per device through a generated copy of the kit's mismatch model, and
       runs the kit's own mismatch library with a seed in the deck for the
       40-run references of the Monte Carlo comparison, which compares the
       model's spread with them at six points.
     - ``make test``, doe_runner.test cases local_zero_is_nominal,
       local_dvt_nmos, local_dvt_pmos and local_dbeta, and ``make compare``
       of commit 915311e, where the read current's sigma ratio was 0.943
       ("doe, the DOE sizing tool method", section 22).
   * - DR-4
     - One weakened pull-down hardly moves the hold SNM.
     - high
     - The strength was swept on the hold bench (section 4) and the weakest
       variant of the sweep that breaks hold_snm, a 0.15/35 um pd_l, is
       planted in the schematic and the layout generator of a copy.
     - ``signoff run``, faults item weak_pulldown, caught by spec:hold_snm.
   * - DR-5
     - A hypercube of 150 runs is too small for a quadratic in 17 factors.
     - high
     - Ten factors at most per response and a plan-size rule of twice the
       richest model's terms, 170 runs for the bitcell's 25 factors.
     - ``make test``, the size_rule cases of doe_plans.test, one run under
       and one at the rule. ``make doe`` on a clean clone of commit 64bcb40
       kept ten factors for snm_q1 and at most five for the others, so the
       richest model has 81 terms, and ran the 170-run hypercube against the
       162 that the rule asks.
   * - DR-6
     - 20 passing samples bound the failure rate only to 13.9 %.
     - medium
     - The mismatch rows take 40 samples and judge the mean minus 3 sigma.
     - ``signoff run``, spec items hold_snm_mismatch, write_margin_mismatch and
       read_current_mismatch. The array yield bound for 64 cells comes from
       the kit's 40 runs at each analysis point in ``make compare`` of commit
       915311e ("doe, the DOE sizing tool method", section 22).
   * - DR-7
     - A seed set in .control does not repeat, because agauss draws at parse
       time.
     - medium
     - The benches set no seed themselves. ``signoff`` writes ``.option seed``
       into each run deck, as its run decks under build/signoff show, and the
       DOE runner writes it into each reference deck.
     - ``make test``, doe_runner.test cases seeds_repeat and seeds_in_deck
       for the project's runner.
   * - DR-8
     - A limits copy with extra rows breaks the lock, and an unbuilt array
       fails its rows.
     - medium
     - The limits file is an exact copy, and the project's rows stand in
       ``signoff/sram8t.toml``. The array was listed with an empty layout and
       the locked row sram8t:* narrowed to the array's pattern row until the
       array was drawn. That row is dropped, since the pattern row is met
       after extraction.
     - ``signoff run``, lock and spec items.
   * - DR-9
     - Half ties on the cell edge fail Cnt.a and Cnt.c.
     - medium
     - The cell draws a whole NWell tie with its own contact under the left
       pull-up and a whole substrate tie with its own contact in the right
       column past pd_r (datasheet, section 4). In the 2 x 2 tile the
       substrate ties of mirrored rows overlap across the shared band with
       their contacts 0.18 um apart, and the NWell ties keep 0.22 um apart.
     - ``signoff run``, drc items sram8t_cell, sram8t_tile and
       sram8t_array.
   * - DR-10
     - Write margin with minimum devices is 13 to 20 mV above its limit.
     - medium
     - The pull-up is drawn 0.45 um long and the pull-downs 0.30 um wide, which
       moves the worst nominal write margin to 363.6 mV and its mean minus
       3 sigma to 333.7 mV at tt and 279.1 mV at ss, -40 C and 1.08 V
       (section 5). The sizing step is still to simulate every predicted
       worst case.
     - ``signoff run``, spec items write_margin, write_margin_mismatch and
       write_margin_mismatch_slow. Open for the simulated worst cases of the
       sizing step.
   * - DR-11
     - The pattern transient and a fault that runs the whole test command
       overrun the CI budget.
     - low
     - The CI job prints the time of each step, and the datasheet records it
       with the pattern transient's time at each corner. The array's fault
       runs the pattern bench at tt alone.
     - ``.ci/run`` on a clean clone of commit cdd3206, 1349 s in all on two
       cores, 1013 s of it in the signoff step (datasheet, sections 11.2
       and 13).

3. Cases of the second review
=============================

The second review of the plan found three cases, listed below. Each was first
checked against what exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the write wordline high and both write bitlines at VDD, as in an
       unselected column of a row being written, a cell with a strong access
       device loses its value, and a sweep that starts in that state would
       score it best.
     - high
     - The case holds for the plan. ``benches/write_margin.tcl`` reads the
       first point of each sweep, where both bitlines are at VDD. A side that
       has already lost its value there scores 0 mV, and the figure kept is 0.
       The project rows write_half_select and write_half_select_mismatch
       require kept at every corner and in 40 samples at tt. In the sizing runs
       a cell with 0.60 um access devices and 0.15 um pull-downs lost its
       value at ff, 1.32 V and 125 C while its write margin read 411.4 mV at
       the mismatch row's corner, so the case is real. The sizing step is to
       simulate the same condition at the chosen sizes.
     - ``signoff run``, spec items write_half_select and
       write_half_select_mismatch. Tests write_margin_side_lost_at_first_point,
       write_margin_lost_by_one_microvolt and
       write_margin_kept_by_one_microvolt. The bitcell study names the points
       where half select is lost and leaves them out of the write-margin fits
       (doe_study.test usable_flag). The sizing part is open and stands in the
       pending row doe:pick:*.
   * - 2
     - The short pattern sequence proves only one write direction per cell and
       misses the read-bitline leakage of the diagonal.
     - high
     - The short form that ``signoff`` runs writes and reads a diagonal of
       ones on a background of zeros, which turns the other read drivers on,
       its inverse and the diagonal again (DR-44). Every cell is written both
       ways, and each one of the diagonal is read beside seven conducting read
       stacks on its read bitline. The whole sequence of five patterns ran
       once outside CI at all five corners on the extracted array with no
       error (datasheet, section 11.2).
     - ``signoff run``, spec item array_pattern, 0 errors at all five corners
       on the extracted array, and faults item swapped_read_wordlines, which
       the diagonal catches with 12 errors at tt.
   * - 3
     - A model whose sigma is 0.82 of the true one passes the spread check and
       can quote array yield 20 times too high.
     - high
     - The Monte Carlo comparison of ``doe analyse`` compares the mean as well
       as the sigma, each at 1 - 0.05/12, and quotes array yield only as a
       lower bound from the kit mean and sigma at their pessimistic ends at
       that level, which is stricter than 95 %, with the normal distribution
       named.
     - ``make compare`` in ``.ci/run`` on a clean clone of commit 915311e
       ("doe, the DOE sizing tool method", section 22), doe_compare.test
       yield_hand, yield_upper_row and the compare_sigma and compare_mean
       cases. The write margin is not compared while its q-side model is
       rejected, pending row ``doe:analyse:mc:wm:write_*``.

4. Pull-down sweep for the planted fault
========================================

The sweep replaces pd_l in the schematic netlist by one or more equal devices in
series and runs the hold bench with ``signoff sim --schematic --samples 0`` at
every corner of the hold_snm row (five corners, 1.08 V, -40, 27 and 125 C). The
bench is a DC one, so the wiring capacitance of the extracted netlist does not
move it. The table below is the output of ``make sweep`` on the working tree
that became commit 7b1ede8, with the pull-up 0.45 um long. The worst value fell
at ff and 125 C in every variant.

============  ========  ========  ================
devices       w (um)    l (um)    worst SNM (mV)
============  ========  ========  ================
1             drawn     drawn     357.0
1             0.15      0.13      350.4
1             0.15      1.00      321.9
1             0.15      4.00      278.5
1             0.15      10.00     247.6
1             0.15      20.00     223.7
1             0.15      25.00     215.9
1             0.15      30.00     209.3
1             0.15      35.00     203.8
1             0.15      40.00     198.8
2             0.15      10.00     223.4
2             0.15      20.00     198.5
3             0.15      10.00     208.9
4             0.15      10.00     198.2
4             0.15      20.00     169.8
8             0.15      20.00     128.2
============  ========  ========  ================

The first row is the cell as drawn, with 0.30 x 0.13 um pull-downs. A single
0.15 x 35 um device still meets the 200 mV limit by 3.8 mV, and the weakest
variant that breaks it is a single 0.15 x 40 um device. That one is planted as
weak_pulldown. In the whole ``signoff run`` of ``.ci/run`` at the same commit
the planted copy gave 198.776 mV at ff, 125 C and 1.08 V on its extracted
netlist, so the faults check catches it by 1.2 mV. The margin is thin by
construction, because the fault is the weakest one of the sweep that fails.

At commit 81bff77, with the pull-up 0.25 um long, the same sweep broke the row
first with a 0.15 x 35 um device (199.7 mV). The longer pull-up raised that
variant to 203.3 mV, and the planted 0.15 x 35 um copy then passed, so the fault
moved to 0.15 x 40 um.

5. Review of the signed-off cell
================================

The review of the cell at commit a559078, as reported in "Bitcell review: a
write-margin miss at the slow, cold crossing, and survivors of a mutation
draw", recomputed its hold SNM by a second method and its write margin by
transient writes and found both in agreement with the benches. It found the two
cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With 40 mismatch samples at -40 C and 1.08 V the write margin's mean
       minus 3 sigma was 238.4 mV at ss and 242.1 mV at sf, under the 250 mV
       limit, while the locked mismatch row samples tt only.
     - high
     - The project row write_margin_mismatch_slow judges ss and sf at -40 C
       and 1.08 V. The pull-up went from 0.25 to 0.45 um long (datasheet,
       section 3), which gave 279.1 mV at ss and 288.8 mV at sf on the
       extracted netlist. The cell grew from 9.40 to 10.29 um2.
     - ``signoff run``, spec item write_margin_mismatch_slow.
   * - 2
     - Seven of 16 single-operator mutants of the post scripts survived
       ``make test``.
     - medium
     - A case for each survivor that changes a result, and a written reason
       for the two that cannot (table below). Three weaknesses found while the
       cases were written were mended in the scripts.
     - ``make test``, the cases in the table below.

The survivors and what now stands against each are listed below. Each case was
seen to fail on a scratch copy that carried the mutant and to pass on the
product.

=========================  ==============================  ================================
place                      mutant                          case or reason
=========================  ==============================  ================================
benches/snm.tcl, rotate    both curves read with their     equivalent, the butterfly is
                           axes swapped                    mirrored about x = y and every
                                                           square keeps its size
                                                           (tests/snm.test)
benches/snm.tcl, sample    one segment more tested         equivalent, no grid value lies
                                                           past the last point of either
                                                           curve (tests/snm.test)
benches/curves.tcl,        a repeated sweep value in a     write_margin_repeated_sweep_value
read_curve                 decreasing curve passes
benches/curves.tcl,        the largest double refused      leak_largest_double
check_number
benches/write_margin.tcl   a start exactly 1 uV from VDD   write_margin_sweep_at_microvolt_of_vdd
                           refused
benches/write_margin.tcl   a side at exactly 0 V at the    write_margin_lost_at_zero
                           first point kept
benches/variants.tcl,      the failed-run test inverted    variants_sim_failed,
variant_sim                                                variants_sim_no_values
=========================  ==============================  ================================

The three weaknesses were these. check_number and variant_worst read a value
with a leading zero, such as 0100, as octal, and 09 crashed the script. The
values pattern of variant_rows took text such as 4.6.2 for a number. A failed
``signoff sim`` in a reused copy could return the values of an earlier run.
Values are now read with ``scan``, the values pattern is the number pattern of
the other scripts, and variant_sim deletes the old values before it runs. The
cases leak_leading_zero, variants_leading_zero_least,
variants_leading_zero_greatest, variants_two_points and
variants_sim_stale_values fail on the scripts of commit 5a3fa6c and pass now.

6. Findings after the bitcell study
===================================

Section 6 of "Design Review of the Sizing Flow and 8T Bitcell Plan" gives the
findings on the bitcell study at commit 64038d7, and its section 7 those of
the review of the analysis work orders. Those that the work so far covers are
listed below. DR-27 and DR-30 belong to the sizing step, which is not built
yet and stands under doe:pick:*.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-19
     - A 30-point held-out set accepted both hold SNM lobes, which a fresh
       40-point set rejected.
     - high
     - The held-out plan of ``studies/sram8t.tcl`` has 100 points. On it the
       two SNM lobes are rejected at 13.0 % and 11.4 % of their spreads, the
       figure snm at 14.3 % and the leakage at 36.9 %, and each stands in the
       pending list with its figure.
     - ``make doe`` on a clean clone of commit 99cb5a1, which ended in
       ``DOE OPEN`` ("doe, the DOE sizing tool method", section 19.3). Pending
       rows doe:fit:snm_q0, doe:fit:snm_q1, doe:fit:snm and doe:fit:ileak.
   * - DR-20
     - At the committed sizes, a corner of the width box, the accepted
       sizing-study write-margin model gave a mean 0.79 kit sigma low and a
       sigma ratio of 0.77 against the kit's 40-run Monte Carlo.
     - high
     - The design-point study fixes the widths at the sizes table and serves
       every analysis, and ``doe analyse`` compares its models with the kit's
       Monte Carlo at the six analysis points. The hold SNM and the read
       current agree. The write margin is not compared while its q-side
       design-point model is rejected, and stands in the pending list.
     - ``make compare`` in ``.ci/run`` on a clean clone of commit 915311e
       ("doe, the DOE sizing tool method", section 22), and
       doe_compare.test verdict_agrees, verdict_rejected_listed and
       verdict_rejected_unlisted. Pending rows doe:fit:point:wm_q and
       doe:analyse:mc:wm:write_*.
   * - DR-21
     - The runner left out the kit's width (4 nm) and length (2 nm) draws of
       each instance, which for the 0.15 um pull-up move its current twice as
       much as its current-factor draw.
     - high
     - Local factors dw_DEVICE and dl_DEVICE shift each instance's width by
       dw times 4 nm and its length by dl times 2 nm where the kit's draws
       act, in the runner's copy of the kit's mismatch model. The sizing
       study has 41 factors and the design-point study 36.
     - ``make test``, doe_runner.test local_dw_wider, local_dl_shorter,
       local_dw_narrower, local_model_no_draw and local_netlist_width_length
       ("doe, the DOE sizing tool method", section 12), doe_analyse.test
       plan_columns and doe_plans.test front_screening and
       front_screening_point.
   * - DR-22
     - A 12-run Plackett-Burman design kept none of the true factors of a
       polynomial with one strong interaction.
     - high
     - Screening plans are folded over by default, ``-fold no`` keeps the
       design alone, and a flagged run takes its mirror run out of the
       write-margin screening. ``doe screen`` screens a given run table.
     - ``make test``, doe_plans.test burman_fold_clears_aliases and
       front_screening_ten, doe_study.test screen_folded_keeps_true_factors
       and screen_mirror_left_out. The case
       screen_unfolded_keeps_true_factors is the recorded miss of the design
       alone and stands in ``tests/known_misses``.
   * - DR-23
     - The hold SNM by the noise-source method and transient writes either
       side of the write margin were not in the project.
     - medium
     - The bench hold_noise sweeps two DC sources in series with the inverter
       inputs of a copy of the schematic netlist until the cell flips, and the
       bench write_pulse writes each side with a 20 ns wordline pulse. Both
       run through ``signoff sim`` from ``signoff/sram8t_second.toml``, which
       has no rows (datasheet, section 8).
     - ``make test``, hold_noise.test noise_agrees_with_butterfly (snm,
       snm_q0 and snm_q1 within 2 mV at ff, 1.08 V and 125 C) and
       noise_lobe_names, and write_pulse.test pulse_flips_under_margin and
       pulse_holds_over_margin (each side 10 mV under and over the write
       bench's figure at ss, 1.08 V and -40 C). Missing and garbled outputs
       of both post scripts fail their own cases.
   * - DR-24
     - On a fresh clone ``make test`` failed the bench agreement case, and
       ``make doe`` ended in a make error when a listed model was rejected.
     - medium
     - ``make test`` builds the schematic netlist first. ``doe study`` ends on
       ``DOE PASS``, ``DOE OPEN`` or ``DOE FAIL`` and exits 0 for the first
       two.
     - ``make test`` on a clean clone of commit c2b2630 with nothing built
       and an empty HOME passed, 353 cases and the one listed miss in 49 s on
       two cores, and ``make doe`` on a clean clone of commit 99cb5a1 ended in
       ``DOE OPEN`` and exit 0. doe_study.test verdict_pass,
       verdict_open, verdict_unlisted, verdict_wrong_figure, verdict_stale,
       verdict_failed_point, verdict_unfinished and verdict_absent judge
       committed tables.
   * - DR-25
     - Four single-operator mutants of doe/*.tcl survived ``make test``.
     - medium
     - A pinned case for each, listed below.
     - ``make test``, the cases below. ``doe_plans.test`` was run on a
       scratch copy carrying each mutant in turn, and the cases named below
       failed there and pass on the product.
   * - DR-26
     - The held-out rule lets a write-margin model pass with errors that the
       Monte Carlo check resolves, with no round to repair it.
     - high
     - Each compared model is judged on 40 paired runs at the point, and a
       miss adds a round of 40 local-factor points at that point, refits and
       judges again, up to two rounds, before it is listed.
     - ``make test``, doe_compare.test verdict_paired_mended,
       verdict_paired_stuck and verdict_paired_unlisted. In the ``make
       compare`` run of commit 915311e the SNM model at hold_cold agreed
       after one round.
   * - DR-28
     - Twelve comparisons at 95 % each reject an exact polynomial in about
       half of all draws.
     - high
     - The twelve comparisons are named in advance in the study file and set
       at 1 - 0.05/12, and the paired intervals at the same level.
     - ``make test``, doe_compare.test family_sigma_bounds,
       family_mean_width, single_level_bounds and the compare_sigma and
       compare_mean cases just inside and just past each bound.
   * - DR-31
     - A sigma bound of 1.457 from the Wilson-Hilferty approximation would
       fail an exact implementation.
     - medium
     - The bounds come from exact chi-square quantiles, 18.42 and 69.13, which
       give 0.7511 to 1.4550.
     - ``make test``, doe_compare.test family_sigma_bounds and
       distributions_known. The planted fault swapped_chi_square_tails
       fails family_sigma_bounds.
   * - DR-32
     - Paired draws past 3 sigma would be refused or clipped.
     - medium
     - Plans of kind paired run their draws as drawn, other plans still
       refuse coded local values past 1, and the report counts the sets past
       3 sigma.
     - ``make test``, doe_compare.test reach_refused, reach_paired and
       runner_past_three_sigma (one point at 3.5 sigma through the runner).
   * - DR-33
     - Paired tests of exact equality would reject a good model.
     - medium
     - A model misses only when the mean interval reaches past 0.25 ngspice
       sigma or the ratio interval outside 0.85 to 1.18, both set in the
       study file.
     - ``make test``, doe_compare.test paired_inside,
       paired_mean_low_past, paired_mean_high_past, paired_ratio_low_past and
       paired_ratio_high_past, and pitman_morgan_hand, pitman_morgan_ends and
       difference_interval_hand for the intervals.

   * - DR-29
     - A Newton search started at zero offsets stops there when the local part
       has no linear term, and the ngspice check at the found set cannot show
       the miss.
     - high
     - At each supply and temperature vertex the local part is solved exactly
       as a trust-region subproblem from the eigenvalues of its Hessian, the
       hard case included, and a projected Newton search starts from each
       vertex's solution. Each worst set is simulated with its local part at
       1, 2 and 3 sigma along its direction, and a zero direction fails.
     - ``make test``, doe_worst.test trust_region_product,
       trust_region_linear_and_square, trust_region_hard, scan_zero and
       scan_zero_model. The planted fault no_hard_case fails
       trust_region_product. ``make compare`` in ``.ci/run`` on a clean clone
       of commit 86ed1e5 ("doe, the DOE sizing tool method", section 23).
   * - DR-34
     - The least value of -0.5 ab was placed at a = -b, where it is greatest.
     - medium
     - The tests put it at a = b = 2.12 with either sign, and a linear part
       least at 3 sigma against its gradient.
     - ``make test``, doe_worst.test trust_region_product (the sign of the
       product of the two offsets is required positive), worst_product and
       trust_region_linear.
   * - DR-35
     - The row doe:analyse:* covered every analysis miss, the Monte Carlo step
       had no failing exit, and a design-point verdict could take a
       sizing-study row.
     - high
     - The row is replaced by rows that name each miss, the design-point
       verdict looks up doe:fit:point rows alone, and ``doe analyse`` ends on
       its verdict line and exits 1 on a miss that has no row.
     - ``make test``, doe_analyse.test point_verdict_sizing_row and
       analyse_unlisted, doe_compare.test verdict_sigma_unlisted and
       verdict_rejected_unlisted, doe_worst.test verdict_worst_unlisted. CI
       runs ``make compare`` and fails on its exit.
   * - DR-41
     - The extracted netlist draws mismatch in its own device order, and the
       slow write row moved by up to 13 mV between schematic and extracted
       runs of one tree.
     - high
     - Devices are never reordered to get a better draw, and the cell's rows
       are decided by their own 40-sample runs on its extracted cell. At the
       committed sizes the mismatch rows read, schematic first and extracted
       second, 355.05 and 354.21 mV for hold_snm_mismatch (tt, 125 C),
       27.251 and 27.286 uA for read_current_mismatch (ss, 125 C), 332.04
       and 349.96 mV for write_margin_mismatch (tt, -40 C), and 277.42 and
       294.78 mV at ss and 287.73 and 304.97 mV at sf for
       write_margin_mismatch_slow (-40 C), all at 1.08 V. The draw moved the
       hold row by -0.84 mV, the read row by +0.035 uA and the three write
       figures by +17.9, +17.4 and +17.2 mV, all upwards and by more than the
       13 mV of the finding.
     - ``signoff sim signoff/sram8t.toml BENCH --schematic --samples 40`` for
       the benches hold, write and read, each row at its own corners and
       conditions, and ``signoff run signoff/sram8t.toml``, both on the tree
       of commit 8d37e27 (datasheet, section 5). In the sizing step a
       mismatch row's guard band of 0.75 of its sigma and a candidate's own
       sign-off run are covered by ``make test``, doe_pick.test
       search_just_past_guard, search_just_inside_guard and
       rounds_guard_grows, and the step's check of the kept widths read the
       rows from ``signoff run --only spec`` on their extracted cell (method
       note, section 24).

The four mutants of DR-25 and the cases that now fail on them are listed
below.

=========================  ==============================  ================================
place                      mutant                          case
=========================  ==============================  ================================
doe/plans.tcl,             ``$factor_count < 1`` becomes   factorial_one_factor
full_factorial             ``<= 1``
doe/plans.tcl,             ``$candidate < $candidates``    hypercube_pinned
latin_hypercube            becomes ``<=``
doe/random.tcl, next_word  the increment's ``+`` becomes   generator_pinned,
                           ``-``                           hypercube_pinned
doe/model.tcl,             ``> 1`` becomes ``> 2``         model_duplicate_kept,
model_terms                                                model_duplicate_other
=========================  ==============================  ================================

The pinned words and hypercube are computed again in Python integers by
``tests/cases/doe/pinned/make_pinned.py``, whose hypercube is chosen so that
one candidate more changes the pick. A study whose response keeps one factor
twice is refused at its line (study_duplicate_keep).

The review's remaining points on inputs are covered as follows. A point index
is read as digits alone, and 3e0, 3.0 and an empty cell fail with the file and
line (doe_plans.test plan_file_point_exponent, plan_file_point_decimal and
plan_file_point_empty). A failed or missing point is named with its line, and
a table too small for its kept factors with its file (doe_runner.test
failure_not_fitted, doe_fit.test table_too_few). ``doe plan`` draws every plan
before writing any and writes each through a temporary file and a rename
(doe_plans.test front_plan_leaves_nothing and write_text_failed). While those
cases were written, ``doe::write_text`` was found to move a file into a folder
that had the target's name and to report success. It now refuses such a path
(write_text_folder).


7. Findings after the analysis studies
======================================

Section 8 of "Design Review of the Sizing Flow and 8T Bitcell Plan" gives the
findings on the sensitivity, Monte Carlo and worst-case studies at the design
point, and its section 9 the findings DR-40 and DR-42 to DR-44 of the review of
the sampling, layout, sizing and array work orders. The figures below come from ``make doe`` on a clean clone of commit
63862a7, run with an empty HOME on six workers, and from the ``make compare``
step of ``.ci/run``. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-36
     - The plans spread each of the 32 local factors uniformly over -3 to +3
       sigma, 9.8 sigma from nominal at a typical point, and the q-side write
       margin was rejected at 18.4 % on a two-step write at held-out point 8.
     - high
     - The hypercube and held-out plans draw the local columns as stratified
       normal scores coded as z/3, screening sets local factors at -1/3 and
       +1/3 coded, and the kept rule ranks effects by the variance each adds,
       E^2/12 for a global effect and E^2/4 for a local one.
     - ``make test``, doe_plans.test normal_scores_four,
       normal_column_each_once, screening_local_levels, local_garbled and
       local_uniform_kept, doe_study.test kept_local_over_global_* and
       kept_global_over_local_* in both column orders. ``make doe`` accepts
       wm_q at 6.3 % and wm_qb at 6.3 % of their spreads at the design point.
   * - DR-37
     - Verdicts rested on one held-out point each, and the report gave only
       the largest error.
     - medium
     - The report lists each model's three largest held-out errors with the
       point's group, supply, temperature, nproc, pproc and local radius in
       sigma.
     - ``make test``, doe_fit.test largest_errors_order,
       larger_error_both_orders and point_conditions_hand. The fresh held-out
       set under a new seed that the finding asks of each review is a review
       step and was not run here.
   * - DR-38
     - The read-current model at ss, 1.08 V and -40 C missed its simulation
       by 1.18 uA, because the hypercube seldom reaches the global vertices
       where every analysis is made.
     - medium
     - The design-point fit adds the 20 vertices of the five corners, two
       supplies and two temperatures at zero offsets, and the held-out set
       the same vertices with one normal local draw each, judged apart.
     - ``make test``, doe_plans.test vertices_twenty, vertices_drawn and
       vertices_sizes_refused. In ``make doe`` the read-current worst case at
       ss is predicted 27.42 uA against 27.50 uA simulated, within its
       largest held-out error of 1.41 uA, and doe:analyse:worst:iread:ss is
       dropped.
   * - DR-39
     - The pending row of wm_q called the sweep at held-out point 8 smooth,
       while it jumps by 0.31 V at 0.72 V.
     - low
     - The row is dropped, because wm_q is accepted. The rows of the models
       that stay rejected give the point and what its run shows, and the
       butterfly behind doe:fit:snm was plotted from its run folder before the
       row described it.
     - ``signoff/pending``, rows doe:fit:snm, doe:fit:ileak and
       doe:fit:point:ileak.
   * - DR-40
     - A 100-point normal column reaches only 2.58 sigma, while the worst
       case puts dvt_ax_l at 2.76 sigma, and vertex points in the fit would
       widen the rule's spread.
     - medium
     - The held-out set holds every kept local factor of each analysis point's
       figure at -3 and +3 sigma with the others at zero, run with that
       figure's bench alone and judged apart, and the spread of the rule is
       taken over the hypercube runs alone.
     - ``make test``, doe_fit.test group_tail_past_rule (a tail point at
       10.01 % rejects, at 9.99 % accepts), group_spread_hypercube_alone and
       group_response_absent. In ``make doe`` the tail groups of the six
       points give at most 3.6 % for the SNM lobes, 3.3 % for the write
       margins and 0.5 % for the read current.
   * - DR-42
     - The sizing step would rewrite the sizes table after the design-point
       work had been done at the hand-chosen sizes, and a candidate whose
       design-point model is rejected cannot be decided.
     - medium
     - ``doe pick`` runs the design-point study and its analyses at each
       candidate's widths, in ``build/doe/sram8t_point_roundN``, and takes a
       candidate only when every design-point model of a binding figure is
       accepted, its comparisons agree and its simulated worst cases and
       sign-off rows meet their limits. A candidate that cannot be decided is
       left out of the later rounds. The committed run tables are regenerated
       from the taken candidate's study.
     - ``make test``, doe_pick.test rounds_undecided_skipped,
       rounds_guard_grows, rounds_run_out and run_taken_written. ``doe pick``
       in ``make doe`` on a clean clone of commit 232e971 took no candidate,
       so the sizes table and the committed tables stand (method note,
       section 24).
   * - DR-43
     - The outline takes few distinct values, so many candidates tie on area,
       and a 5 nm grid would take hours of outline calls.
     - medium
     - The study sets a 25 nm grid, the search visits area classes from the
       least and takes the largest least margin relative to each limit in a
       class, a miss grows that row's guard band by its shortfall, a search
       judges at most ``-judge`` candidates in whole classes, and when the
       rounds run out the sizes table is left as it was and the step is
       listed with its best figure.
     - ``make test``, doe_pick.test search_known_least_area,
       search_unequal_area_*, search_equal_area_* in both orders,
       search_just_past_guard, search_just_inside_guard, search_limit_* and
       run_rounds_out_sizes_kept. ``doe pick`` on the thin cell of commit
       473b8e8 took 114.7 s for the 253,125 outlines, 203 area classes, and
       judged 4,005 candidates of 14 classes in 130.0 s (method note,
       section 24).
   * - DR-44
     - The plan's short pattern form, the checkerboard and its inverse, flips
       each cell one way only and never reads a cell beside seven conducting
       read stacks, and the whole sequence would take CI to about 55 minutes.
     - high, as case 2
     - The short form writes and reads a diagonal on the background that turns
       the other read drivers on, its inverse and the diagonal again, 97 ns
       and 192 bits. The fault swapped_read_wordlines runs the bench at tt
       alone through ``signoff sim`` on the extracted array of its copy.
     - ``signoff run``, spec item array_pattern at all five corners on the
       extracted array, and faults item swapped_read_wordlines. ``.ci/run`` on
       a clean clone of commit cdd3206 took 1349 s (datasheet, section 13).

8. Findings of the review after the analysis studies
====================================================

The review of commit fd2866d, as reported in "Review repair after the
analysis studies: set-up on a fresh machine, bad inputs, test gaps", tried
the project as a new user on a fresh clone, fed the DOE front end bad inputs
and drew mutants of the analysis files. Its findings are listed below. The
cases named for findings 1 to 5 were run on the scripts of commit 95edec1
and failed there, and each passes on the commit that mends it. The
exceptions are plan_beside_own_runs, which guards the other side and passes
on both, and verdict_pass and verdict_stale, whose inputs changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - On a machine without GNU parallel and gnuplot, ``make test`` ended
       with 11 failed cases, because only ``.ci/run`` installed them and the
       README named no install step.
     - medium
     - ``make packages`` installs the missing packages of ``.ci/packages``
       with apt-get, through sudo where the user is not root, and does
       nothing where all are installed. ``make doe``, ``make compare`` and
       ``make test`` depend on it, ``.ci/run`` installs from the same list,
       and the README names the step and the one listed known miss.
     - ``make test``, packages.test. Its install cases run the install
       script on stub dpkg-query, apt-get, id and sudo with the made-up
       package nopackage, for a user with and without sudo and for apt-get
       failing, and packages_project_here runs it on this machine, where
       every listed package is installed and nothing is done. No run was
       made on a machine without the packages.
   * - 2
     - ``doe fit`` accepted a held-out file of one of the plan's twelve
       points, and the fit table itself as its held-out file, with every
       model accepted and exit 0.
     - high
     - A held-out table must hold every point of the study's held-out plan,
       in order, and no point of the fit table, or the fit fails with both
       file names.
     - ``make test``, doe_fit.test heldout_one_point, heldout_fit_table,
       heldout_other_points, heldout_shared_point, heldout_no_plan and
       heldout_front_end.
   * - 3
     - A ``doe plan`` that failed deleted the plans that were there before,
       ``doe plan`` rewrote a plan beside a finished run table of other
       points, and ``doe run`` rewrote its plan before it refused to resume.
     - high
     - ``doe plan`` checks every plan path and every run table beside one
       before it writes any, and renames staged plans into place once all
       are written. The runner writes its plan file after the run table is
       accepted.
     - ``make test``, doe_plans.test plan_failure_keeps_plans,
       plan_beside_other_runs and plan_beside_own_runs, doe_runner.test
       resume_other_points_plan_kept.
   * - 3a
     - Found while the cases of 3 were written: a design-point run refused
       at other widths had already rewritten the widths file beside its run
       tables.
     - medium
     - The widths file is kept while it disagrees with the sizes table and
       run tables lie beside it, and the run is refused.
     - ``make test``, doe_analyse.test design_widths_kept.
   * - 4
     - Inputs accepted with exit 0: limits that name the kit nokit, a flag
       cell of 7, an extra column in a run table, a last line cut inside a
       number, which a resume then rewrote, a pending row that names no
       response and a pending row named twice.
     - high
     - The runner refuses a sign-off configuration whose kit lines, with
       those of the files it includes, name another kit than ihp-sg13g2 or
       none. A run table holds only the plan's, run and response columns, a
       flag reads 0 or 1, and a file's last line ends with a line end. A
       doe:fit row that names no response or two-sided figure fails the
       study, and a pending row named twice is refused. Each names its file
       and line.
     - ``make test``, doe_runner.test kit_nokit, kit_absent and
       resume_cut_line, doe_study.test screen_flag_seven,
       verdict_unknown_row, verdict_empty_name and verdict_row_twice,
       doe_fit.test table_extra_column and table_cut_line. verdict_pass
       and verdict_stale read tables in the columns of their study now,
       and verdict_pass a list without rows of another study.
   * - 5
     - Messages that did not say what was wrong: an unknown bench gave a
       dictionary error, a pending row of an unknown point was called stale,
       a missing settings file was called other settings, and a byte-order
       mark was reported as a cell count.
     - low
     - Each message names what is wrong and the file and line, the study's
       line of the response for a bench.
     - ``make test``, doe_runner.test bench_unknown and
       resume_settings_missing, doe_analyse.test analyse_unknown_point,
       doe_compare.test verdict_unknown_point, doe_worst.test
       verdict_worst_stale, doe_fit.test table_byte_order_mark and
       doe_plans.test study_byte_order_mark.
   * - 6
     - Mutants of the analysis files that the tests did not kill, and two
       branches of ``doe::log_gamma`` that no caller reaches.
     - medium
     - A case for each mutant, listed below, and direct tests of the
       reflection branch below 0.5 and of the refusal at 0 and below, which
       are kept.
     - ``make test``, the cases below and doe_compare.test
       log_gamma_reflection and log_gamma_zero.
   * - 7
     - Calls between the files of doe/ ran both ways between steps of the
       data flow. worst.tcl took the specification rows and figure runs
       from compare.tcl, pipeline.tcl and analysis.tcl called each other,
       runner.tcl called plan_reach in pipeline.tcl, which calls the
       runner, and report.tcl called the fitting of pipeline.tcl.
     - low
     - Each shared proc moved unchanged to a file that doe.tcl loads before
       both of its callers. The specification rows, the pending list and
       the figure runs went to specification.tcl, the fit and held-out
       check to fitting.tcl, the plan helpers to study.tcl, the design
       widths, finished tables and plan stages to runner.tcl, and the mean
       to statistics.tcl. The method note's section 26 gives the order and
       what each file holds. The loaded package defines every proc with the
       same arguments and body, and every namespace variable with the same
       value, as before the move.
     - ``make test``, doe_package.test package_calls_downward, which finds
       12 calls into later files on the files of commit 9147a48 and none
       after the move, package_upward_call and the planted fault
       upward_call. ``make test`` and ``make compare DOE_WORKERS=2`` on
       9147a48 and on 1078b00 gave the same counts, 569 passed and 1 failed
       before and 581 and 1 after with the 12 cases of doe_package.test,
       the same printed lines but for the order in which the two workers
       finished points, and the same ``analysis.md``. ``signoff run
       signoff/sram8t.toml --only faults`` on d5b4339 passed all six faults,
       upward_call with ``FAILED: package_calls_downward``.

The mutants of case 6 and the cases that now fail on them are listed below.
The review named each by the call that tells it apart, and the mutant drawn
here for each is a guess at the review's. Each was applied to a scratch copy,
passed the tests of commit 95edec1 there, and failed the case named.

=========================  ==============================  ================================
place                      mutant                          case
=========================  ==============================  ================================
doe/worst.tcl,             ``sqrt($squares) > $radius``    trust_region_small_radius
trust_region               becomes ``$squares > $radius``
doe/worst.tcl,             ``$least <= $tolerance`` of     trust_region_flat_missed
trust_region               the flat branch becomes
                           ``$least <= -$tolerance``
doe/statistics.tcl,        the weights of the two order    sample_quantile_between
sample_quantile            statistics swapped
doe/statistics.tcl,        ``$a > 0.0`` becomes            ratio_exact_double_decimals
ratio_interval             ``$a > 1.0``
doe/screening.tcl,         the even median takes the       lenth_even_median
median and lenth_pse       middle value twice, or s0 is
                           2.5 times the median
doe/pipeline.tcl,          the design sizes' ``> 0``       verdict_point_one_size
study_verdict              becomes ``> 1``
doe/pipeline.tcl,          ``string first ... < 0``        verdict_figure_first
study_verdict              becomes ``<= 0``
doe/worst.tcl,             the rejected sides' ``> 0``     worst_report_rejected_side
worst_report               becomes ``> 1``
doe/statistics.tcl,        the reflection's ``-`` becomes  log_gamma_reflection
log_gamma                  ``+``, or its edge 0.5 becomes
                           0.0
=========================  ==============================  ================================
