.. ----------------------------------------------------------------------------
.. doe_method.rst : method note of the DOE sizing tool
.. ----------------------------------------------------------------------------

===============================
doe, the DOE sizing tool method
===============================

1. Description
==============

doe is a Tcl package with a command-line front end, ``bin/doe``, that plans
design-of-experiments runs of the bitcell benches and fits polynomial response
models to their results. The plans and the models follow the reference paper,
"Mathematical approach based on a Design of Experiment to simulate process
variations", section III and its equation (1). The package loads with
``package require doe`` in tclsh 8.6 once the project's root is on
``auto_path``. The plans and the fit use nothing outside Tcl itself, and the
runner calls xschem, ngspice and the shell.

This note covers the core of the tool, which works on files, the runner,
which turns a plan into a run table of bench figures with ngspice, the
bitcell sizing study, the design-point study, and its three analyses, the
sensitivity ranking, the Monte Carlo comparison and the worst-case search.
The sizing step is not built yet and stands in the pending list under
``doe:pick:*``.

2. Commands
===========

The front end takes a subcommand and a study file. The subcommands are listed
below.

=========================  ==================================================
command                    does
=========================  ==================================================
``doe plan STUDY``         writes every plan of the study as CSV, or the one
                           named by ``-plan``, under ``build/doe/STUDY/`` or
                           the folder given by ``-out``
``doe run STUDY``          runs the plan named by ``-plan``, or the study's
                           first, on ``-workers`` workers and writes its run
                           table, or with ``-jobs FILE`` writes the job list
                           instead of running it
``doe collect STUDY``      reads the run folders of a job list into the run
                           table
``doe fit STUDY``          fits each response of the study to the run table
                           given by ``-table`` in the factors its ``-keep``
                           names, or in all of them where there are at most
                           ten, judges it on the table given by ``-heldout``,
                           and writes the report to stdout and to ``-report``
``doe screen STUDY``       screens the run table given by ``-table`` and
                           writes the main effects, kept factors, pseudo
                           standard error and curvature of each response to
                           stdout and to ``-report``
``doe study STUDY``        screens, runs the hypercube and the held-out set,
                           fits and judges each model, writes
                           ``build/doe/STUDY/report.md`` or the file given by
                           ``-report``, and ends on its verdict line. With
                           ``-tables FOLDER`` it reads each plan's run table
                           from that folder and runs nothing, and
                           ``-pending FILE`` names another pending list than
                           ``signoff/pending``
``doe analyse STUDY``      fits the models of a design-point study from its
                           run tables, ranks the factors at each analysis
                           point, simulates the two largest effects of each
                           ranked response, writes
                           ``build/doe/STUDY/analysis.md`` and ends on its
                           verdict line (sections 21 to 23). ``-tables``,
                           ``-report`` and ``-pending`` act as for ``doe
                           study``, and ``-checks FOLDER`` reads the tables
                           of the analysis's own runs from that folder
                           instead of running them
``doe pick``               not built yet, exits 2 with a message
=========================  ==================================================

``doe fit`` exits 1 when the held-out rule rejects a model or a two-sided
figure, and refuses with both file names a held-out table that lacks a point
of the study's held-out plan, holds another point or shares a point with the
fit table. ``doe run`` and
``doe collect`` exit 1 when a point failed and 3 when points are still
missing, and every command exits 1 with a message that names the file and line
on a missing or garbled input. A table or study file that starts with a
byte-order mark is refused at its first line, a response of a bench that the
sign-off configuration lacks at the study's line, and a run table without its
settings file by name. ``doe plan`` draws every plan and checks its
place before it writes any. It refuses a plan path that is a folder and a
plan beside a run table of other points, and writes the plans under staged
names that it renames into place once all are written, so a plan that fails
or is refused leaves the plan files there as they were. ``doe run``, ``doe
collect`` and a job list write the plan file only once the run table beside
it is accepted for a resume. ``doe study`` exits as its
verdict says (section 10), and ``doe analyse`` as its own verdict says
(section 21).

3. Study files
==============

A study is a Tcl file under ``studies/``, run in a safe interpreter that knows
the commands below.

=============================================  ==============================
command                                        sets
=============================================  ==============================
``cell NAME -schematic S -sizes T``            the cell, its xschem schematic,
``-geometry G -benches C``                     its sizes table, the layout
                                               geometry that reads the table,
                                               and the sign-off configuration
                                               whose benches the runner uses
``factor NAME LOW HIGH KIND``                  a factor and its physical range
``fixed NAME VALUE``                           a setting that is no factor
``response NAME -bench B ?-figure F?``         a response, the bench and the
``?-transform T? ?-keep L? ?-params P?``       printed figure it is read from,
``?-flag R? ?-role constraint? ?-unit U?``     the factors it keeps after
                                               screening, bench parameters,
                                               the flag it needs, whether
                                               it is only a constraint, and
                                               the unit the reports print
``sides FIGURE FIRST SECOND``                  a figure that is the smaller
                                               of two responses
``plan NAME -kind K ...``                      a plan, of kind screening,
                                               hypercube, heldout, vertices,
                                               heldout_vertices, tails,
                                               factorial, montecarlo or
                                               points, for screening
                                               ``-centre N`` and ``-fold yes``
                                               or ``no``, for a hypercube
                                               ``-local normal`` or
                                               ``uniform``, for vertices
                                               ``-corners L``, and for tails
                                               ``-sigma S``
``workers N``                                  the default worker count
``design NAME ...``                            sizes held at the values of
                                               the cell's sizes table, which
                                               makes the study a design-point
                                               study
``point NAME -responses R ?-corner C?``        an analysis point, its
``?-at S?``                                    responses, the kit corner that
                                               sets nproc and pproc, and the
                                               value of every other factor
                                               that is not local
``compare FIGURE POINT -row R``                a Monte Carlo comparison of a
                                               figure at a point, against the
                                               specification's mismatch row R
``montecarlo -draws D -seed S -runs N``        the polynomial draws, the kit
``-first F -family A -cells C``                runs and their first seed, the
                                               family level and the cell
                                               count of the yield bound
``paired -runs N -seed S -mean M``             the paired reference, its
``-ratio {L H} -rounds R -added K``            tolerances and its rounds of
                                               local points
``worst FIGURE -row R``                        a worst-case search of a
                                               figure against the
                                               specification's row R
``worstcase -radius S -corners L``             the local sphere's radius in
                                               sigmas and the kit corners
                                               of the search
=============================================  ==============================

The factor kinds are size, supply, temperature, process and local. A size
factor is named as in the sizes table, the supply is vdd, the temperature
temp, the process factors nproc and pproc, and a local factor dvt_DEVICE,
dbeta_DEVICE, dw_DEVICE or dl_DEVICE for the devices pu_l, pu_r, pd_l, pd_r,
ax_l, ax_r, rd and ra.
What no factor or ``fixed`` line sets keeps its default, the sizes table's
size, 1.2 V, 27 C, the typical corner and no local offset.

A response is fitted on its value (``-transform none``, the default), on its
logarithm (``log``), or on whichever of the two gives the smaller PRESS in its
own unit (``choose``), which is the value where a value of zero or less leaves
no logarithm. A response with ``-flag R`` uses only the points where
the response R reads 1, which keeps the write margins off the points that lost
their value in half select. A response with ``-role constraint`` is not fitted,
and the report names every point where it is not 1. A response that keeps
one factor twice is refused with the study's file and line.

``studies/sram8t.tcl`` holds the 41 factors of the bitcell, listed below.

===========================  ==================  =========================
factors                      range               unit
===========================  ==================  =========================
w_pu, w_pd, w_rd, w_ra       0.15 to 0.50        um
w_ax                         0.15 to 0.25        um
vdd                          1.08 to 1.32        V
temp                         -40 to 125          C
nproc, pproc                 -1 to +1            coded corner
dvt, dbeta, dw and dl of     -3 to +3            sigma
each of the eight devices
===========================  ==================  =========================

At the widest corner of this box the outline from ``bitcell::outline`` is
5.150 x 2.010 um, 10.35 um2, within the specification's 12 um2 cell area.
Section 19.1 gives the reasons for the two upper bounds.

``studies/sram8t_point.tcl`` names the five widths with ``design`` and varies
the other 36 factors over the same ranges (section 20). An analysis point
sets every factor that is not local, through ``-corner`` for the two process
factors, where tt, ss, ff, sf and fs are (0, 0), (-1, -1), (+1, +1),
(-0.5, +0.5) and (+0.5, -0.5) as in section 5, and holds every local factor
at zero. A point that sets a local factor, leaves a factor unset, sets one
outside its range or names a response that is not fitted is refused at its
line, and so is a design size that is also a factor or a study with design
sizes and no cell.

4. Factor coding
================

Every factor is continuous and coded linearly to -1 at its low end and +1 at
its high end. A coded value c of a factor with ends L and H decodes to
((1 - c) L + (1 + c) H) / 2, which gives both ends exactly, and a physical
value x codes to (2x - L - H) / (H - L).

5. Corner interpolation
=======================

The process corner is carried by nproc and pproc. ``doe::corner_include``
reads the kit's lv MOS corner library under PDK_ROOT and writes the ``.param``
lines of the corner at any (nproc, pproc), then includes the kit's lv model
file. Each parameter p is blended as below from the kit's ss, tt and ff sets.

==============  ===================================
position x      value
==============  ===================================
-1 to 0         -x p(ss) + (1 + x) p(tt)
0 to +1         (1 - x) p(tt) + x p(ff)
==============  ===================================

NMOS parameters take x from nproc. PMOS parameters and the two varactor
parameters take it from pproc, because the kit's sf and fs sets take the
varactor from the PMOS side. The five kit libraries then lie at the points
below.

========  ==============
library   (nproc, pproc)
========  ==============
mos_ss    (-1, -1)
mos_tt    (0, 0)
mos_ff    (+1, +1)
mos_sf    (-0.5, +0.5)
mos_fs    (+0.5, -0.5)
========  ==============

The test ``doe_corner.test`` requires all 36 parameters to equal mos_ss,
mos_tt and mos_ff exactly at their points, and mos_sf and mos_fs within 5e-5
per parameter, because the kit stores them rounded to four decimals.
NMOS ctl at sf, for example, is 0.85095 here and 0.8509 in the kit. The same
test runs one ngspice operating point of a 0.3/0.13 um nmos and pmos at
(-0.5, +0.5) against mos_sf. In the run of ``make test`` before this note was
committed, the nmos drew 23.7872 uA against the kit's 23.7915 uA, 0.018 %
apart from the rounding, and the pmos drew 20.18021 uA in both, so the test
allows 0.1 %.

A library that is missing, lacks one of the three sets or one of their
parameters, holds a value that is not a number or a line that is not read, or
leaves a set open, fails with a message naming the file and line.

6. Plans
========

The screening plan is a Plackett-Burman design built from the published
generator rows of Plackett and Burman (1946), for 12, 20, 24, 28, 36 or 44
runs. The tool takes the smallest design that holds the factor count, uses
its first columns, follows it with its mirror image, in which every sign is
turned, and adds the study's centre points. The 12, 20, 24, 36 and 44 run
designs are cyclic shifts of one generator row with a last row of -1. The 28
run design has three blocks of nine columns whose first nine rows are
published, and its next rows repeat the blocks in the orders C A B and B C A.
For the bitcell's 25 factors this is 28 runs, their 28 mirror images and four
centre points, 60 in all, and for ten factors 24 two-level runs.

The mirror image is the fold-over. In the design alone each two-factor
interaction is spread over the other columns, at a third of its size in the
12-run design, so one strong interaction can push every true factor out of
the kept set (section 9). Over a design and its mirror image every product of
three columns sums to zero, so no main effect is aliased with a two-factor
interaction. A screening plan with ``-fold no`` is the design alone, and
every screening plan needs at least one centre point for its curvature.

Full factorial plans at two or three levels are built with the first factor
changing fastest, for small factor counts and for tests.

The response-surface plan is a Latin hypercube. Each column is a permutation
of the run count's strata, with every point at its stratum's centre, so each
column holds exactly one point per stratum. A fixed number of candidates is
drawn from a 64-bit linear congruential generator under the study's seed, and
the candidate with the greatest least distance between two of its points is
kept (maximin). The held-out plan is a second hypercube under another seed.

A local factor's column is drawn as stratified normal scores, so that a plan
point lies where the kit's own draws lie. Stratum i of n takes the normal
quantile of its centre, z = the quantile of (i - 0.5)/n, coded as z/3, and the
column is the same permutation of strata that a uniform column takes, so a
study's size, supply, temperature and process columns are the ones the plan
drew before. With 32 local factors a uniform column puts a typical point 9.8
sigma from nominal and a normal one 5.7 sigma. A 100-run column reaches 2.58
sigma. ``-local uniform`` on a hypercube or held-out plan keeps the uniform
columns, and any other word is refused at its line. Screening sets a local
factor at -1 and +1 sigma, coded -1/3 and +1/3, the radius of a typical draw,
and every other factor at the ends of its range.

A design-point study adds three plans at the global vertices, where every
analysis is made. A ``vertices`` plan holds every corner named by
``-corners``, each with both ends of the supply and of the temperature, at
zero local offsets, 20 points for the five corners. It joins the fitting
table. A ``heldout_vertices`` plan holds the same points with one normal draw
of every local factor each, under its ``-seed``, and runs its draws as
drawn, past 3 sigma where they fall there. A ``tails`` plan is drawn by
``doe study`` after screening, one for each analysis point, named
``tails_POINT``. It sets each local factor that a response of the point keeps
at -S and +S sigma alone, the point's other factors as the point sets them,
and runs only the benches of the point's responses. A vertices plan of a
study that varies a size is refused, because a vertex needs every width
held. ``doe plan`` writes every plan but the tails, which it names.

Plans are written as CSV. The columns are listed below.

==================  ==================================================
column              holds
==================  ==================================================
point               the point's index, from 1 in plan order
coded_NAME          the coded value of each factor, -1 to +1
NAME                the physical value of each factor
==================  ==================================================

A plan or run table is read back only when its points count up from 1 in
whole numbers written as digits alone, every coded value lies within -1 to
+1, and every physical value is the decoded coded value. A point index such
as 3e0, 3.0 or an empty cell is refused with the file and line. A file whose
last line has no line end, as a file cut off while it was written ends, is
refused at that line. A run table read for a study holds no column but the
plan's, seed, status, reason and the study's responses, and a response that
flags another reads 0 or 1 at every point. Another column is refused at the
header line and another flag value at its line and column.

7. Models and fit
=================

A model is a list of terms from equation (1) of the reference paper, written
``1`` for the constant, ``a`` for a linear term, ``a^2`` for a square and
``a*b`` for a two-factor interaction. Four forms are built in the factors a
response keeps, each with a linear term for every other factor of the plan.
Their term counts for k kept factors out of F are listed below.

==========================  ===================================
form                        terms
==========================  ===================================
linear                      1 + F
linear_interactions         1 + F + k (k - 1) / 2
quadratic                   1 + F + k
quadratic_interactions      (k + 1) (k + 2) / 2 + (F - k)
==========================  ===================================

The fit is least squares by Householder QR in Tcl. A column whose part
outside the earlier columns is below 1e-9 of its own length is dependent, and
the design is refused with a message that names the term and the earlier
terms it is a combination of. A term that is zero in every run is named as
such. A model needs more runs than terms. The fit reports the indicators
below, with n runs, p terms, residuals e, leverages h from the QR factor and
the response's total sum of squares SST about its mean.

=================  ==================================================
indicator          definition
=================  ==================================================
R2                 1 - SSE / SST, with SSE the sum of squared residuals
adjusted R2        1 - (SSE / (n - p)) / (SST / (n - 1))
PRESS              the sum of (e / (1 - h)) squared, leave-one-out
Q2                 1 - PRESS / SST
RMS residual       the square root of SSE / n
condition number   largest over least singular value of the design
                   matrix, from a Jacobi rotation of the QR factor
=================  ==================================================

A response marked ``-transform log`` is fitted on its logarithm and predicted
back in its own unit. Its PRESS is also taken in the response's own unit,
from the leave-one-out predictions, so that a log and a plain fit compare.

The model of a response is the form with the least PRESS in the response's
unit among the forms whose term count is at most half the run count. A form
past that count, or one that the rank check refuses, is listed in the report
with its reason.

8. Acceptance rules
===================

The plan-size rule says that a response keeps at most ten factors and that a
hypercube has at least twice the term count of the richest model, the
quadratic with interactions in its kept factors plus the linear terms of the
others. Ten kept factors of the bitcell's 25 give 81 terms and so need 162
runs. A response that names no kept factors is judged as if it kept ten, and
``doe plan`` and ``doe fit`` refuse a smaller hypercube with the response and
the counts in the message.

The held-out rule accepts a model only when every held-out point lies within
10 % of the response's spread, the maximum minus the minimum of the response
over the hypercube runs. An error of exactly 10 % is within. The spread is
taken over the hypercube runs and their added rounds alone, so that vertex
points in the fit cannot widen it.

The held-out points come in groups, the held-out hypercube, the drawn
vertices and the tail points of each analysis point. Each group that holds a
response is judged by the same rule and reported apart, and a miss in any
group rejects the model. The report gives, for each model, the largest and
RMS error of each group in the unit and as a share of the spread, the group
and point of the largest, the RMS error of the held-out hypercube, and the
model's three largest errors with the point's group, supply, temperature,
nproc, pproc and local radius in sigma.

Hold SNM and write margin are each the smaller of two sides, and the minimum
has a kink that no polynomial follows. Each side is therefore its own
response, a study names the pair with ``sides``, and ``doe::smaller_of`` takes
the smaller prediction point by point. ``doe fit`` judges the smaller of the
two side predictions against the smaller of the two simulated sides as well.

9. Screening
============

Screening estimates the main effect of every factor on every fitted response
from the two-level runs of a screening table, as the mean of the runs at the
factor's high level minus the mean at its low level, over the range's ends for
a global factor and over -1 to +1 sigma for a local one. Effects are compared
by the spread that each factor adds over the distribution the hypercube
samples. A global effect E over its uniform range adds a variance of E^2/12
and a local effect E over -1 to +1 sigma of a normal draw adds E^2/4, so a
local effect of 10 mV (25 mV^2) ranks above a global one of 15 mV
(18.75 mV^2), which ranks above a local one of 8 mV (16 mV^2). A response
keeps the factors whose added spread, the square root of that variance,
exceeds twice Lenth's pseudo standard error (PSE) of the spreads, or which
are among its five largest, at most ten. The PSE is 1.5 times the median of
the spreads below 2.5 s0, where s0 is 1.5 times the median of all of them
(Lenth, 1989). The curvature is the mean of the two-level runs minus that
of the centre points, and a linear model is taken to serve where it is within
10 % of the spread of the two-level runs. A log response is screened on its
logarithm.

A point whose flag response does not read 1 is left out, as in the fits. Where
the two-level runs of the table are a design followed by its mirror image, the
mirror run of a point left out goes too, because one run of a pair alone
brings the two-factor aliases back. A table with a point that is neither at
its screening level in every factor nor at the centre, or without a centre
point, is refused with its file and line.

``doe screen STUDY -table FILE`` writes a section for each fitted response,
named after it, with a table of factor, effect, added spread and kept (yes or
no), the PSE and the curvature. ``doe study`` writes the same sections into its report.
The polynomial of ``tests/cases/doe/screen/`` has linear terms of 0.1, 0.08,
0.06 and 0.05 in a, b, c and d, terms of 0.004 and less in the six others,
and a*b at -1.0. The case screen_folded_keeps_true_factors keeps a, b, c and d
from the fold-over. On the 12-run design alone the interaction lands in each
of the other columns as an effect of about 0.67, and a and b are not kept.
The case screen_unfolded_keeps_true_factors, which requires them, is the
expected miss and stands in ``tests/known_misses``.

10. Study verdict
=================

``doe study`` ends on one verdict line, listed below with its exit status.

=============  ======  ========================================================
line           exit    when
=============  ======  ========================================================
``DOE PASS``   0       every model and every two-sided figure is accepted
``DOE OPEN``   0       each rejected one stands in the pending list as
                       ``doe:fit:NAME``, and the row's reason gives its largest
                       held-out error as a share of the spread, as the report
                       prints it (such as 13.4 %)
``DOE FAIL``   1       a rejected one has no such row, or its row gives another
                       figure, a point failed, a plan did not finish, a table
                       or the pending list cannot be read, a ``doe:fit`` row
                       covers only accepted models or names no response or
                       two-sided figure of the study, or a row is named twice
=============  ======  ========================================================

A row key may hold ``*``, so that ``doe:fit:*`` covers every model of the
study. The key names the response and not the study, and the rows of
``signoff/pending`` are those of the bitcell study. A study whose responses
share their names, such as ``studies/smoke.tcl``, is judged on a list of its
own given with ``-pending``, as the smoke case of ``doe_study.test`` does. A row whose model is accepted is stale and fails the study, because the
pending list holds only what is not met. The report's last section lists the
accepted and rejected models, the pending row of each rejected one, every
problem, and the verdict line. With ``-tables FOLDER`` each plan's run table
is read from FOLDER/PLAN_runs.csv, a plan whose table is missing there did not
finish, and a table whose points are not the plan's is refused. The cases of
``doe_study.test`` judge the committed tables of ``tests/cases/doe/verdict/``
this way.

11. Runner
==========

``doe run`` gives each plan point a folder under
``build/doe/STUDY/PLAN/point_NNNN/``, with one run folder for each bench
that the study's responses name. The point folder holds the cell netlist and
the corner include, and each run folder the deck, a copy of the kit's
``.spiceinit`` (without which ngspice cannot load the PSP models) and the
outputs. The deck is built from the pieces below, in this order.

===========================  ==================================================
piece                        comes from
===========================  ==================================================
title                        the study, plan, point and bench
corner                       ``.include`` of the point's corner include, or the
                             kit's mismatch library in reference mode
options                      ``num_threads=1`` and iteration limits
                             ``itl1=200 itl2=100 itl6=100``
``.temp``, ``.param vdd``    the point's temperature and supply
cell                         ``.include`` of the point's netlist
bench                        the deck that ``signoff/sram8t.toml`` names for the
                             bench, without its ``.end``
``.param vdd``               again, and the response's bench parameters
===========================  ==================================================

The runner simulates ihp-sg13g2 alone. The sign-off configuration that names
the benches, or a file it includes, names that kit in a ``kit`` line at its
top, as the specification's limits do, and a configuration that names another
kit or none is refused at its line before anything is written.

The sizes table is read by the layout geometry's own ``bitcell::read_sizes``,
so that the runner and the layout generator take the same sizes. The cell
netlist is written by xschem from the cell's schematic with the point's sizes
in place of the sizes table's, once for each size set, under
``build/doe/STUDY/netlists/``. Each run is one ngspice process in its own run
folder with ``OMP_NUM_THREADS=1`` and ``PDK=ihp-sg13g2``. The bench's post
script then runs from the project root with ``SIGNOFF_DIR`` set to the run
folder and ``SIGNOFF_VDD`` to the supply, as ``signoff`` runs it, and each
response is read from a ``name = value`` line that ngspice or the post script
prints.

The deck's supply is rounded to six significant digits. The benches start
their sweeps from the supply through ``.csparam``, which ngspice writes with six
digits, and the write bench's post script refuses a sweep that does not start
at the supply. The rounding moves a supply by at most 5 uV.

12. Local factors
=================

A local factor moves one device by a fixed number of sigmas. The runner writes
a copy of the kit's ``sg13g2_moslv_mod_mismatch.lib`` into
``$TMPDIR/doe-models/``, outside the repository, in which each instance takes
``delvto = dvt * sigma_vt`` and ``factuo = 1 + dbeta * sigma_beta`` instead of
a random draw. Its width becomes ``w + dw * 4 nm`` and its length
``l + dl * 2 nm``, in the place where the kit's own width and length draws
act, while the threshold and current-factor sigmas stay computed from the
drawn width and length, as in the kit. The sigmas are
the kit's own, listed below, over the square root of the gate area in um2. The
corner include then holds the interpolated parameters, the kit's
``sg13g2_moslv_mismatch.lib`` with these sigmas, and the copy. The cell
netlist of a point carries ``dvt``, ``dbeta``, ``dw`` and ``dl`` on each
instance line, and a kind that a point does not set is 0. The
kit's files are never edited and the signed-off cell holds none of this.

==============  ==============  ====================
device          threshold       current factor
==============  ==============  ====================
sg13_lv_nmos    3.9 mV um       0.5 % um
sg13_lv_pmos    2.2 mV um       0.33 % um
==============  ==============  ====================

``dvt = +1`` makes a device weaker for both types, because it raises the
magnitude of its threshold. ``dbeta = +1`` makes it stronger. The cases of
``doe_runner.test`` measure the results below on a 0.3/0.13 um pair, with the
threshold taken at a drain current of 100 nA W/L and a drain-source voltage of
1.2 V, and print them. The figures are those of the ``make test`` run made on
the tree of this note before it was committed.

==================================  ===========  ===========  ==========
case                                nmos         pmos         required
==================================  ===========  ===========  ==========
all offsets 0 against mos_tt        equal        equal        1e-6
threshold shift at ``dvt = +1``     +19.75 mV    +11.18 mV    sigma,
                                                              within 5 %
one sigma by the kit's rule         19.75 mV     11.14 mV
linear current at ``dbeta = +1``    +1.95 %      +1.05 %      above half
                                                              of sigma
one sigma of the current factor     2.53 %       1.67 %
==================================  ===========  ===========  ==========

The current factor reaches the linear-region drain current only in part,
because of the series resistance and velocity saturation in the model.

The width and length factors are checked against plain kit instances drawn
with the shifted size under ``mos_tt``. The cases of ``doe_runner.test``
simulate a 0.3/0.13 um nmos and pmos in the linear region (50 mV drain) and
in saturation (1.2 V drain), each at 1.2 V gate drive, and require every
current to equal that of the plain instance within 0.1 %. The figures below
are those of the ``make test`` run on commit 96dd593, which printed them.

=====================  ===================  ===========  ===========================
case                   plain instance       difference   change against 0.3/0.13 um,
                                                         nmos and pmos, linear and
                                                         saturated
=====================  ===================  ===========  ===========================
``dw = +3``            0.312/0.13 um        below 0.005  +3.46, +3.48, +3.25,
(local_dw_wider)                            % in all     +3.74 %
``dl = -3``            0.3/0.124 um         below 0.005  +1.71, +1.23, +5.66,
(local_dl_shorter)                          % in all     +7.44 %
``dw = -3``            0.288/0.13 um        below 0.005  -3.36, -3.41, -3.21,
(local_dw_narrower)                         % in all     -3.70 %
=====================  ===================  ===========  ===========================

A width 4.0 % larger gives currents 3.2 % to 3.7 % larger, near the share
that a hand calculation of a current proportional to width gives, and the
narrow-width terms of the model take the rest. The case local_netlist_width_length
checks that the cell netlist carries ``dw`` and ``dl`` on every instance.

13. Reference Monte Carlo
=========================

A plan of kind montecarlo runs the kit's own mismatch library of the corner
it names, such as ``mos_tt_mismatch``, with ``.option seed=N`` in the deck,
for the 40-run references of the analyses. Every run of the plan sits at the
point that ``-physical`` gives, or at the centre of the factor box without it.
The process factors are replaced by the named corner and the local factors by
the kit's draw. The seed of point k is the plan's
seed plus k - 1 and stands in the table's seed column. A seed set in
``.control`` would not repeat, because the kit draws when the netlist is
parsed. The seeds_repeat case runs seed 1 twice and requires equal figures,
and seeds 1 and 2 and requires different ones.

14. Worker pool and run table
=============================

The local pool runs N jobs at a time (by default the machine's core count or
the study's ``workers``), one per point, and prints a line for each finished
point with the count done of the total and the count failed so far. The run
table ``build/doe/STUDY/PLAN_runs.csv`` has the columns below.

==================  ==================================================
column              holds
==================  ==================================================
point               the point's index in plan order
coded_NAME, NAME    the coded and physical value of each factor
seed                the deck's seed in reference mode, empty otherwise
status              ok, failed or missing
reason              why a point failed
RESPONSE            each response as the bench printed it
==================  ==================================================

The table holds no times. It stays in plan order and is rewritten through a
temporary file and a rename after each finished point, so an interrupted run
loses no finished point. A second ``doe run`` of the same plan keeps the
finished points and runs only the missing ones. Beside the table a settings
file holds the plan, the fixed values, the cell, the responses, the benches
and the local model the table was run under, and a resume under any other
refuses the table, as it refuses one whose columns, points or seeds are not
the plan's, a status other than ok, failed or missing, and an ok point whose
figure is not a number. A failed point stays failed on a resume. ``-stop K`` starts no job after the
K-th, which the tests use to stop a run by count. The smoke study,
``studies/smoke.tcl``, runs a 16-point two-level factorial of w_pd, vdd, temp
and dvt_pd_l through the hold and read benches. Its table after a stop at 5
and a resume, and after a run on one worker, equals that of a run on four
workers bit for bit.

15. Job list
============

``doe run STUDY -jobs FILE`` writes the run folders and one self-contained
shell line per missing point, which enters each run folder, runs ngspice and
then the post script, and leaves their outputs and exit codes there. The lines
run unchanged under GNU parallel (``parallel --jobs N < FILE``, or with
``--sshloginfile`` on hosts that share the folders) or as the tasks of a Slurm
job array, and ``doe collect STUDY`` then reads the run folders into the run
table. The local pool runs the same lines, so the two give the same table,
which the smoke_parallel case checks.

16. Failures
============

A point is marked failed in the table, with its reason, when any of its
benches fails in one of the ways below. A failed point is never dropped or
replaced, and ``doe fit`` refuses a table with a failed or missing point and
names each one.

==========================================  ======================================
failure                                     reason in the table
==========================================  ======================================
ngspice exits non-zero                      ngspice exited with N on bench B
ngspice reports its iteration limit, a      bench B passed its step-count limit
timestep too small or no convergence
the post script exits non-zero              post script of bench B exited with N
no line prints the response's figure        bench B printed no F
the figure is not a finite number           bench B printed F as V
==========================================  ======================================

The tests give one deck for each of these but the post script, and the deck
for the iteration limit prints ngspice's message itself, because a DC point
that runs out of iterations on purpose is hard to build.

17. Agreement with sign-off
===========================

At each of the five corners of the specification, at the corner's own supply
and temperature with every local factor at 0, the runner's figures of the
four benches for the committed sizes were compared with
``signoff sim signoff/sram8t.toml hold write read leak --schematic --corner C``
by ``tclsh tests/doe_agreement.tcl tt ss ff sf fs``, run on the tree of this
note before it was committed. The largest difference of each corner is below.

======  ===================  =============  ==================
corner  supply, temperature  largest        at figure
======  ===================  =============  ==================
tt      1.20 V, 27 C         0.0007 %       ileak_q0
ss      1.08 V, 125 C        0.0022 %       ileak_q0
ff      1.32 V, -40 C        0.0010 %       snm_q0
sf      1.08 V, -40 C        0.0129 %       iread
fs      1.32 V, 125 C        0.0346 %       ileak_q1
======  ===================  =============  ==================

The differences at tt, ss and ff are the rounding of the printed figures. At
sf and fs they also carry the kit's four-decimal rounding of its parameter
sets. The test agreement_tt_ss runs tt and ss in CI and requires 0.1 %.

18. Benchmark
=============

``bin/doe_benchmark`` runs the 140-point hypercube of ``studies/benchmark.tcl``
through the hold, write, read and leak benches, 560 ngspice runs, on 1, 2, 4
and 8 workers where the machine has them, after writing the netlists and
decks once. It is not a test. Its figures from one run on this machine,
made on the tree of this note before it was committed, are below.

=======  =====  =======  ==========  ========
workers  runs   seconds  runs per s  speed-up
=======  =====  =======  ==========  ========
1        560    81.2     6.89        1.00
2        560    47.2     11.86       1.72
4        560    22.9     24.40       3.54
8        560    10.6     52.80       7.66
=======  =====  =======  ==========  ========

One bench run takes about 0.15 s on one worker, most of it ngspice loading
the kit's models. The machine has 8 cores.

19. Bitcell sizing study
========================

``make doe`` runs ``bin/doe study studies/sram8t.tcl`` with eight workers
where the machine has them. The study screens the 41 factors of the bitcell
on the 44-run Plackett-Burman plan, its mirror image and four centre points,
fits each response on a 200-run maximin hypercube in the factors it keeps plus
a linear term for every other factor, and judges each model on an independent
100-point hypercube under another seed. Ten kept factors and 31 linear ones
give 97 terms, so the hypercube needs at least 194 runs. A rejected model gets
up to two rounds of 100 added hypercube points, drawn under seeds 101 and 102,
and is refitted. The local columns of the hypercubes are normal scores and
screening sets the local factors at 1 sigma (section 6). The figures below
come from ``make doe`` on a clean clone of commit 63862a7, run with an empty
HOME on this machine with six workers while other jobs shared its cores,
whose sizing study ended in ``DOE OPEN``. The same study on a clean clone of
commit bc57f02, before the pending rows of section 19.3 were written, gave the
same figures and ended in ``DOE FAIL``, and ``make doe`` on a clean clone of
commit 232e971, with the sizing step at its end, gave the same figures for
both studies and the analysis.

19.1 Factor bounds
------------------

The widths run from 0.15 um to 0.50 um, except the access width, which ends at
0.25 um. The box was set on the wide cell of commit b355920, whose outline at
the widest corner was 11.76 um2 and would have reached 12.00 um2 at 0.52 um.
The thin cell gives 10.35 um2 there, and its generator refuses a width past
the box. The access bound comes from the plans of
``studies/half_select.tcl``. With a 0.15 um pull-down and no local offsets,
half select holds at every corner, 1.08 and 1.32 V, -40 and 125 C for access
widths up to 0.25 um and pull-ups of 0.15 and 0.60 um, and is lost at fs,
1.32 V and 125 C with 0.30 um. With eight offsets of one sigma that all help
the flip it is lost at some corner even at 0.15 um, so no width bound covers
the local part of the box. The points where the study lost it are handed on
as the half-select constraint (section 19.4).

19.2 Runs
---------

The study's runs are listed below.

=====================  ============  ========
plan                   ngspice runs  seconds
=====================  ============  ========
screening              368           25.8
hypercube              800           74.1
held out               400           36.0
added points, round 1  400           29.3
added points, round 2  400           26.4
all                    2368          281.4
=====================  ============  ========

A brute-force sweep that reaches the same corners, five process corners,
three temperatures, two supplies and 1,000 mismatch samples through the four
benches, takes 120,000 runs, 51 times the study's 2,368. The two rounds of
added points ran for the leakage, and the first also for the q = 1 lobe. The
time of all includes the fits. Each point's netlist is written by xschem
before the pool starts, which shows as a slow start of each plan.

19.3 Models
-----------

Each response keeps the factors listed below after screening.

========  ========================================================  ============
response  kept factors                                              curvature
========  ========================================================  ============
snm_q0    w_pu, w_pd, vdd, temp, nproc, dvt_pd_l, dvt_pd_r,         7.1 %
          dbeta_pd_r, dw_pd_l
snm_q1    w_pu, w_pd, vdd, temp, nproc, dvt_pd_l, dvt_pd_r          8.0 %
wm_q      w_pu, w_pd, vdd, temp, nproc, pproc, dvt_pd_r, dvt_ax_l,  3.9 %
          dvt_ax_r
wm_qb     w_pu, w_pd, vdd, temp, nproc, pproc, dvt_pd_l, dvt_ax_l,  3.8 %
          dvt_ax_r, dw_ax_r
iread     w_rd, w_ra, vdd, temp, nproc, dvt_ra                      1.7 %
ileak     w_pu, w_pd, w_rd, vdd, temp, nproc, pproc, dvt_ax_l,      11.3 %
          dvt_ra, dbeta_ra
========  ========================================================  ============

Ranked by the spread that each adds, the read current keeps one local
factor, dvt_ra, where the uniform plans of commit b355920 kept five, and both
SNM lobes now keep w_pd. Each model is chosen by PRESS, and its held-out error is given as the
largest error over the 100 held-out points and its share of the response's
spread over the hypercube runs. The models are listed below.

========  ====================  =========  ======  ======  ==========  ===============  ========
response  form                  fitted on  R2      Q2      condition   largest error    verdict
========  ====================  =========  ======  ======  ==========  ===============  ========
snm_q0    quadratic, inter.     value      0.996   0.984   22.3        19.4 mV, 10.0 %  accepted
snm_q1    quadratic, inter.     value      0.993   0.987   15.1        14.7 mV, 7.8 %   accepted
wm_q      quadratic, inter.     value      0.994   0.983   22.7        29.6 mV, 7.7 %   accepted
wm_qb     linear, inter.        value      0.993   0.977   16.4        36.3 mV, 8.5 %   accepted
iread     quadratic, inter.     logarithm  0.995   0.990   11.6        5.33 uA, 5.5 %   accepted
ileak     linear, inter.        logarithm  0.976   0.958   12.8        1432 pA, 25.3 %  rejected
========  ====================  =========  ======  ======  ==========  ===============  ========

The leakage is fitted on 400 runs, after both rounds of added points, the
q = 1 lobe on 300 after one, and the others on the 200 of the hypercube. The
q = 0 lobe is accepted at 10.0 % of its spread, 19.38 mV against 19.46 mV
allowed, so it rests on the edge of the rule. The smaller of the two SNM lobe
models misses the smaller simulated lobe by 19.4 mV, 11.2 % of the smaller
lobe's spread, at the same held-out point 4, so the figure snm is rejected.
That point has pull-ups of 0.428 um beside pull-downs of 0.205 um near the
slow-NMOS, fast-PMOS corner (nproc -0.99, pproc 0.77) at 1.175 V, and its
butterfly, plotted from the run folder, is two clean inverter curves with
trip points at 0.62 and 0.65 V, where the model gives 488.6 mV against
469.3 mV simulated. The smaller of the two write-margin sides misses by at
most 29.4 mV, 7.8 %. The leakage misses most at held-out point 44, at 116 C
with both process factors near ff, by 1432 pA on 3736 pA simulated.

The rejected figure and model stand in the pending list as doe:fit:snm and
doe:fit:ileak, each with its figure, and the row doe:fit:snm_q0 is gone. The
earlier attempts on the leakage, a fit of each stored value apart (14.2 % and
45.9 %) and ten kept factors (15.9 %), were made against the 30-point set of
the 25-factor study at commit 64bcb40 and were not repeated here.

19.4 Half-select constraint
---------------------------

Half select held at every point of every plan. On the uniform plans of
commit b355920 it was lost at three screening points where every local factor
sat at 3 sigma, and screening now sets them at 1 sigma.

20. Design-point study
======================

A design-point study fixes the widths at one candidate's sizes and varies the
other factors over the ranges of the sizing study, as the reference paper
does for one design ("Design-of-Experiments Sizing Flow and Dual-Port 8T
Bitcell on SG13G2", section 6.2). ``studies/sram8t_point.tcl`` names w_pu,
w_pd, w_ax, w_rd and w_ra with ``design``, so they are read from
``cells/sram8t/sizes.tcl`` through ``bitcell::read_sizes`` when the study
runs. A design size that the sizes table lacks, or a sizes table that does
not read, fails the study with the file named. The study has the 36 factors
vdd, temp, nproc, pproc and the 32 local factors, the same responses as the
sizing study, seeds 11 and 12 apart from the sizing study's, a 190-run
hypercube (ten kept factors and 26 linear ones give 92 terms) and 100 held-out
points. It adds the 20 vertices of the five corners, 1.08 and 1.32 V and -40
and 125 C to the fit, the same vertices with one normal draw each under seed
12 to the held-out set, and the tail points of its six analysis points,
every local factor that the point's responses keep at -3 and +3 sigma
(section 6). Its report names the widths in its first section. ``make doe`` runs
it after the sizing study. The widths of the run below are listed next.

=====  ========
size   width
=====  ========
w_pu   0.15 um
w_pd   0.30 um
w_ax   0.15 um
w_rd   0.30 um
w_ra   0.30 um
=====  ========

Its models are judged by the held-out rule of section 8, and its verdict
looks up the rows ``doe:fit:point:NAME`` of the pending list and no others. A
rejected design-point model listed only under a sizing-study row
``doe:fit:NAME`` fails the study, and the sizing study's verdict in turn
ignores the design-point rows.

The figures below come from the same ``make doe`` run on a clean clone of
commit 63862a7 as section 19, whose design-point study ended in ``DOE OPEN``.
Its plans ran 2,544 ngspice runs in 214.4 s with the fits, among them 80 at
the vertices, 80 at the drawn vertices and 96 at the tail points. The kept
factors are listed below.

========  ========================================================  ============
response  kept factors                                              curvature
========  ========================================================  ============
snm_q0    vdd, temp, nproc, dvt_pu_r, dvt_pd_l, dvt_pd_r, dl_pd_r   4.2 %
snm_q1    vdd, temp, nproc, dvt_pu_l, dvt_pd_l, dvt_pd_r, dw_pd_l,  4.2 %
          dl_pd_l
wm_q      vdd, temp, nproc, pproc, dvt_pd_r, dvt_ax_l, dvt_ax_r,    1.0 %
          dbeta_ax_l, dw_pu_l, dw_ax_l
wm_qb     vdd, temp, nproc, pproc, dvt_pd_l, dvt_ax_l, dvt_ax_r,    1.0 %
          dbeta_ax_l, dbeta_ax_r, dw_ax_r
iread     vdd, temp, nproc, dvt_rd, dvt_ra, dbeta_rd, dbeta_ra,     0.3 %
          dw_rd, dw_ra, dl_rd
ileak     vdd, temp, nproc, pproc, dvt_pu_r, dvt_pd_r, dvt_ax_l,    11.2 %
          dvt_ax_r, dvt_ra, dbeta_rd
========  ========================================================  ============

The models are listed below. The largest error is that of every held-out
group together.

========  ====================  =========  ======  ======  ==========  ===============  ========
response  form                  fitted on  R2      Q2      condition   largest error    verdict
========  ====================  =========  ======  ======  ==========  ===============  ========
snm_q0    quadratic, inter.     value      0.998   0.995   18.7        13.4 mV, 6.5 %   accepted
snm_q1    quadratic, inter.     value      0.998   0.993   23.5        12.9 mV, 6.4 %   accepted
wm_q      quadratic, inter.     value      1.000   0.999   27.0        24.8 mV, 6.3 %   accepted
wm_qb     quadratic, inter.     value      1.000   0.999   31.6        23.4 mV, 6.3 %   accepted
iread     quadratic, inter.     logarithm  1.000   1.000   26.9        1.41 uA, 2.2 %   accepted
ileak     linear, inter.        logarithm  0.979   0.966   14.0        4024 pA, 46.6 %  rejected
========  ====================  =========  ======  ======  ==========  ===============  ========

The errors of each group are listed below as shares of the spread of the
hypercube runs. The tail groups are those of the analysis points of the
response.

========  ==========  ========  =================================
response  100 points  vertices  tail points
========  ==========  ========  =================================
snm_q0    3.1 %       6.5 %     2.7 % hold_cold, 2.4 % hold_hot
snm_q1    3.0 %       6.4 %     2.4 % hold_cold, 3.6 % hold_hot
wm_q      6.3 %       2.1 %     1.3 % write_tt, 2.5 % write_ss,
                                1.4 % write_sf
wm_qb     2.1 %       6.3 %     1.1 % write_tt, 3.3 % write_ss,
                                1.7 % write_sf
iread     1.1 %       2.2 %     0.5 % read_ss
ileak     25.1 %      46.6 %    none, no analysis point reads it
========  ==========  ========  =================================

The three largest errors of each model stand in the report with their
conditions. Drawn vertex 12, at ff, 1.32 V and 125 C with a local radius of
5.2 sigma, gives the largest error of both SNM lobes, the qb-side write margin
and the read current, and the largest error of the q-side write margin lies
at held-out point 81, at 1.11 V, 113 C and nproc 0.97, with a local radius of
6.4 sigma. Every model but the leakage is fitted on the 190 hypercube runs and
the 20 vertices, and the leakage on 400 runs after two rounds of added
points. The read current's PRESS is smaller on its logarithm at the design
point now. The smaller of the two side models misses the smaller simulated
side by at most 13.4 mV, 6.6 %, for the SNM and 12.4 mV, 3.3 %, for the
write margin. The leakage misses by 4024 pA at drawn vertex 12, where the
leak bench gives 12358 pA and the model 8334 pA, and stands in the row
doe:fit:point:ileak with that figure.

On the uniform plans of commit b355920 the q-side write margin was rejected
at 18.4 % on held-out point 8, at 1.30 V with the NMOS near ff and several
local factors near 3 sigma, where the cell writes in two steps ("Design
Review of the Sizing Flow and 8T Bitcell Plan", DR-36). The normal-score
plans no longer reach such points, and the three refits of that model
written then were removed with its pending row. ``doe study`` writes the
widths it ran at beside the run tables as ``widths.tcl``, and ``doe analyse``
refuses tables whose widths file is missing or holds other widths than the
sizes table.

21. Sensitivity ranking
=======================

``doe analyse STUDY`` fits the design-point study's models again from its run
tables, without running them, and writes ``build/doe/STUDY/analysis.md``. Its
first section ranks, at each analysis point, the factors of each accepted
model of the point's responses by their effect, the model's change in the
response's unit as the factor goes from coded -1 to +1 with every other
factor at the point. The local factors sit at zero offset at every point, so
a factor's effect there is twice its linear coefficient plus its
interactions with the factors that the point moves off zero. The sign stays
in the table, effects within 1e-9 of each other relative to the larger tie
and share a rank in the study's order, and a log model's effect is taken in
the response's unit. The section ends on each accepted model's table in the
form of the reference paper's Table I. A response whose model is rejected is
named as not ranked, with its largest held-out error.

The six analysis points of ``studies/sram8t_point.tcl`` are those of the
plan's section 6.4, listed below.

=========  ==============  ======  =====  ======
point      responses       corner  vdd    temp
=========  ==============  ======  =====  ======
hold_cold  snm_q0, snm_q1  tt      1.08   -40 C
hold_hot   snm_q0, snm_q1  tt      1.08   125 C
write_tt   wm_q, wm_qb     tt      1.08   -40 C
write_ss   wm_q, wm_qb     ss      1.08   -40 C
write_sf   wm_q, wm_qb     sf      1.08   -40 C
read_ss    iread           ss      1.08   125 C
=========  ==============  ======  =====  ======

The ranking is a figure that ``signoff`` does not simulate, so the two
largest effects of each ranked response at each point are simulated too.
Each is run with the factor at -1 and at +1 and the others at the point,
through the benches of the point's responses alone, as the plan
``check_POINT`` of the study's build folder. A check agrees when the
predicted and simulated effects differ by at most 10 % of the simulated
effect plus twice the model's RMS held-out error. An end where a response's
flag is lost is a miss. A miss is listed in the pending list as
``doe:analyse:rank:RESPONSE:POINT`` with every missed factor named in the
reason. The analysis ends on ``ANALYSIS PASS``, ``OPEN`` or ``FAIL`` and
exits 1 on FAIL. It is FAIL when a miss has no row or its row names no missed
factor, when a rank row covers no miss, when an analysis row names no point,
comparison or searched corner of the study, each with its line, and when the
study's own verdict is FAIL. It is OPEN when each miss is listed or the study's verdict is OPEN,
because a rejected model is not ranked.

The figures below come from the analysis of the same ``make doe`` run on a
clean clone of commit 63862a7, which ended in ``ANALYSIS OPEN``. The largest
effects at each point are listed below, in mV for the margins and uA for the
read current.

=========  ========  ===================  ===================  ===================
point      response  first                second               third
=========  ========  ===================  ===================  ===================
hold_cold  snm_q0    temp -69.3           vdd +64.8            dvt_pd_r +63.7
hold_cold  snm_q1    temp -69.8           vdd +64.4            dvt_pd_l +60.2
hold_hot   snm_q0    dvt_pd_r +77.2       nproc -74.5          temp -69.3
hold_hot   snm_q1    nproc -74.5          temp -69.8           dvt_pd_l +68.9
write_tt   wm_q      vdd +158.8           dvt_ax_l -140.0      nproc +138.2
write_tt   wm_qb     vdd +159.3           dvt_ax_r -141.6      nproc +135.7
write_ss   wm_q      vdd +155.5           dvt_ax_l -139.6      nproc +137.7
write_ss   wm_qb     vdd +154.8           dvt_ax_r -143.9      nproc +135.0
write_sf   wm_q      vdd +159.0           dvt_ax_l -139.8      nproc +138.5
write_sf   wm_qb     vdd +159.6           dvt_ax_r -143.1      nproc +136.1
read_ss    iread     vdd +27.75           nproc +18.06         dvt_ra -6.77
=========  ========  ===================  ===================  ===================

The threshold of one pull-down, dvt_pd_r for the q = 0 lobe and dvt_pd_l for
the q = 1 lobe, moves each SNM lobe as much as supply and temperature, and at
125 C it ranks first or third. Each side of the write margin depends most on
the supply and then on the threshold of its own access device, ax_l for the q
side and ax_r for the qb side, with the NMOS corner third. Every one of the 22
checks agreed. Their largest difference was 4.34 mV, for dvt_ax_l of wm_q at
write_ss, predicted -139.6 mV against -144.0 mV simulated, within the 20.8 mV
allowed. The table of all 22 is in the second section of ``analysis.md``.

The smoke design-point study ``studies/smoke_point.tcl`` has the pull-down
width as its design size and vdd, temp, dvt_pd_l and dw_pd_l as factors, with
a point for the hold SNM at 1.08 V and -40 C and one for the read current at
1.08 V and 125 C, and it adds its four vertices, the same vertices with one
draw each and its tail points. ``make test`` runs it and its analysis. On the
uniform plans of commit b355920 its log model of the read current put the
temperature effect at -2.406 uA against -1.717 uA simulated and the check
missed. With its vertices in the fit the model gives -2.08 uA, within the
allowance, so its analysis ends in ``ANALYSIS PASS`` and its own pending list,
``tests/cases/doe/point/smoke_pending``, holds no row. These figures are from
a run of the smoke study and its analysis on the working tree of commit
63862a7.

22. Monte Carlo comparison
==========================

``doe analyse`` compares, at each comparison named in the study file, the
spread of the design-point models with a 40-run fixed-seed ngspice Monte
Carlo ("Design-of-Experiments Sizing Flow and Dual-Port 8T Bitcell on
SG13G2", section 6.4). The comparisons of ``studies/sram8t_point.tcl`` are
listed below, with the specification's mismatch row each is held against.

==========  =========  ==========================
figure      point      row
==========  =========  ==========================
snm         hold_cold  hold_snm_mismatch
snm         hold_hot   hold_snm_mismatch
wm          write_tt   write_margin_mismatch
wm          write_ss   write_margin_mismatch_slow
wm          write_sf   write_margin_mismatch_slow
iread       read_ss    read_current_mismatch
==========  =========  ==========================

The polynomial Monte Carlo draws the 32 local factors as independent unit
normals under seed 21, 10,000 draws, with the other factors at the point.
Each draw of a two-sided figure takes the smaller side. It reports the mean,
the sigma, the 0.13 % and 99.87 % quantiles and the first-order variance share
of each local factor, the share of the figure's variance that a least-squares
fit on that factor's z and z^2 explains. The kit's Monte Carlo runs the
figure's bench alone 40 times with the kit's mismatch library of the point's
corner, ``mos_tt_mismatch`` and its peers, seeds 1 to 40 set in the deck.

Each figure is compared on its sigma and its mean, twelve comparisons in all,
each at the level 1 - 0.05/12. The polynomial sigma must lie within 0.751 to
1.455 times the kit sigma (chi-square quantiles 18.42 and 69.13, 39 degrees
of freedom), and the polynomial mean within 0.481 kit sigma of the kit mean
(t quantile 3.044). The quantiles are computed by the package from the
regularised incomplete gamma and beta functions. These intervals resolve
errors of about 25 % and more, which the report says. A miss is listed as
``doe:analyse:mc:FIGURE:POINT`` with its figure, and a figure whose side
model is rejected is not compared and is listed the same way.

The paired reference runs 40 sets of 32 unit normals under seed 22 through
the generated model copy, as drawn, and the models predict the figure at the
same sets. Only these plans, of kind paired, may carry local offsets past
3 sigma, and the report counts the sets that do. The interval of the mean
difference (t) and of the sigma ratio (Pitman-Morgan, from the correlation of
X + cY and X - cY, solved for c in closed form) are at the same family level.
A model misses when the mean interval reaches past 0.25 ngspice sigma either
side or the ratio interval outside 0.85 to 1.18. It then gets a round of 40
points that vary only the local factors at the point, is refitted on its fit
table and these points, and is judged again, up to two rounds. A model that
still misses is listed as ``doe:analyse:paired:FIGURE:POINT``.

The array yield bound takes the kit mean at its pessimistic end and the kit
sigma at its upper end, both at the family level, assumes a normal
distribution, and gives the probability that one cell and all 64 cells of
the 8x8 array meet the row. The report links two plots per compared figure
under ``build/doe/STUDY/plots/``, drawn by gnuplot as SVG, the histogram of
the kit runs over the polynomial's density and the paired differences.

CI runs the comparison on every change as ``make compare``, on the
design-point run tables committed in ``tests/cases/doe/sram8t_point/`` by
``make_tables.sh`` beside them, with the widths they were made at in
``widths.tcl``. The tables are those of the ``make doe`` run of section 20,
each with two comment lines naming the command and commit that made it, and
hold the vertex, drawn-vertex and tail tables beside the plans'. The step fits them, runs the ranking checks, the 40 kit
and 40 paired runs at the six points and any rounds, prints the twelve
comparisons and ends on its verdict line, with exit 1 on a miss that the
pending list does not hold.

The figures below come from the analysis of the ``make doe`` run on a clean
clone of commit 63862a7, which ended in ``ANALYSIS OPEN``, and ``make
compare`` on the tables it committed gave the same. The comparisons are
listed below, in mV for the margins and uA for the read current.

=========  =========  ========  =========  ===========  ==========  ============  ==============
figure     point      kit mean  kit sigma  model mean   model       sigma ratio   mean offset
                                                        sigma
=========  =========  ========  =========  ===========  ==========  ============  ==============
snm        hold_cold  451.9     7.191      452.8        8.056       1.120         +0.121 sigma
snm        hold_hot   379.6     8.198      380.3        9.668       1.179         +0.085 sigma
wm         write_tt   406.6     24.85      407.4        22.03       0.886         +0.034 sigma
wm         write_ss   351.7     24.78      357.7        21.75       0.878         +0.241 sigma
wm         write_sf   361.7     24.67      364.4        22.00       0.892         +0.107 sigma
iread      read_ss    31.83     1.526      31.75        1.537       1.007         -0.052 sigma
=========  =========  ========  =========  ===========  ==========  ============  ==============

All twelve comparisons agree, the write margin's six among them now that the
q-side model is accepted. The write-margin model's spread is 11 to 12 %
under the kit's at all three points, within the 0.751 to 1.455 that 40 kit
runs resolve. The largest variance shares were dvt_pd_r and dvt_pd_l for the
SNM (37.9 % and 33.3 % at hold_cold), dvt_ax_l and dvt_ax_r for the write
margin (42.9 % and 41.6 % at write_tt) and dvt_ra and dvt_rd for the read
current (55.4 % and 29.2 %).

The paired reference is listed below.

===============  =====  ==============  ======  =======================  ==============
comparison       pairs  past 3 sigma    rounds  mean difference          sigma ratio
===============  =====  ==============  ======  =======================  ==============
snm:hold_cold    40     1               1       -0.174 to 0.009 sigma    0.920 to 1.108
snm:hold_hot     40     1               0       -0.216 to 0.008 sigma    0.930 to 1.160
wm:write_tt      40     1               0       -0.047 to 0.020 sigma    0.933 to 0.988
wm:write_ss      40     1               0       0.145 to 0.237 sigma     0.908 to 0.983
wm:write_sf      40     1               0       0.026 to 0.093 sigma     0.933 to 0.989
iread:read_ss    40     1               0       -0.065 to 0.003 sigma    0.959 to 1.029
===============  =====  ==============  ======  =======================  ==============

The SNM model at hold_cold missed on its first judgement and agreed after
one round of local points, and the other five agreed at once. At write_ss
the paired mean lies 0.145 to 0.237 sigma above the runs, inside the 0.25
allowed, which is the 6.0 mV by which the polynomial mean exceeds the kit's
there. The yield bounds, which come from the kit runs alone and so did not
change, are listed below.

=========  ==========================  ========  =========  ======  ===========
point      row                         mean      sigma      margin  64 cells
=========  ==========================  ========  =========  ======  ===========
hold_cold  hold_snm_mismatch           448.5     10.46      23.75   1.000000
hold_hot   hold_snm_mismatch           375.7     11.93      14.73   1.000000
write_tt   write_margin_mismatch       394.6     36.15      4.00    0.997978
write_ss   write_margin_mismatch_slow  339.8     36.05      2.49    0.664909
write_sf   write_margin_mismatch_slow  349.9     35.90      2.78    0.841033
read_ss    read_current_mismatch       31.09     2.22       7.25    1.000000
=========  ==========================  ========  =========  ======  ===========

The mean and sigma are the pessimistic ends and the margin is in upper
sigmas. At ss and sf the write margin's mean minus 3 sigma meets its row,
while the bound on all 64 cells of the array meeting it is 66 % and 84 %.
The bound is a lower bound under the normal assumption, and the row judges
mean minus 3 sigma of 40 samples, so the two say different things.

23. Worst-case factor sets
==========================

``doe analyse`` searches, for each figure named by a ``worst`` line and at
each corner of the ``worstcase`` line, the supply, temperature and local
factors that minimise each side's design-point model ("Design-of-Experiments
Sizing Flow and Dual-Port 8T Bitcell on SG13G2", section 6.4). The supply and
temperature stay in their box, 1.08 to 1.32 V and -40 to 125 C, the process
factors sit at the corner as in section 5, and the 32 local factors lie
within a sphere of 3 sigma. ``studies/sram8t_point.tcl`` searches the hold
SNM against hold_snm, the write margin against write_margin and the read
current against read_current, at tt, ss, ff, sf and fs.

A model is a quadratic on its fitted scale, so its constant, gradient and
Hessian are read from its terms, and a log model is searched on its
logarithm. At each of the four vertices of the supply and temperature box the
local part, g'c + c'Hc / 2 with c within the sphere, is solved exactly as a
trust-region subproblem. The eigenvalues of H come from cyclic Jacobi
rotations. A positive definite part whose Newton point lies inside the
sphere has its minimum there. Otherwise the minimum lies on the sphere at
c = -(H + mu I)^-1 g for the one mu above the least eigenvalue's negative
that puts c on the sphere, found by bisection. Where g has no part along the
least eigenvector and the point at that bound lies inside the sphere, the
hard case, a step along that eigenvector fills the sphere. A projected Newton
search over supply, temperature and the local factors then starts from each
vertex's solution, with the Hessian shifted to be positive definite, the box
and the sphere as projections and a projected gradient step where the Newton
step does not descend. The least of the four solutions and the four searches
is the worst set. A search that started from zero offsets would stop there for
a local part of -0.5 ab, whose least value, 2.25 below, lies at a = b = 2.12
or a = b = -2.12, and for 0.3 a - 0.2 b^2 it would report -0.9 at a = -3
against -1.91 at a = -0.75, b = 2.90 or -2.90. doe_worst.test holds both.

Each set is simulated through the figure's bench, and so is its local part at
1, 2 and 3 sigma along its direction at the same supply and temperature. A
set whose local direction is zero cannot be scanned, and the analysis fails.
The report gives the predicted and simulated figures side by side with their
difference in the model's RMS held-out errors. A simulated worst case under
its row's limit is a finding of the design, and a prediction further from its
simulation than the model's largest held-out error is a miss of the model.
Both are listed as ``doe:analyse:worst:SIDE:CORNER``, and for a two-sided
figure its smaller side, taken at the set of the side predicted lower and
simulated on both sides, as ``doe:analyse:worst:FIGURE:CORNER``. A figure
with a rejected side is not formed and is listed the same way.

The figures below come from the analysis of the ``make doe`` run on a clean
clone of commit 63862a7, which ended in ``ANALYSIS OPEN``. Every set lies on
the 3 sigma sphere at 1.08 V. The worst sets are listed below, in mV and uA,
with their largest local offsets in sigma.

======  ======  =====  ====================================  =========  =========  ======
side    corner  temp   largest offsets                       predicted  simulated  diff.
                                                                                   (RMS)
======  ======  =====  ====================================  =========  =========  ======
snm_q0  tt      125    dvt_pd_r -2.84, dl_pd_r +0.69         347.5      351.3      -1.48
snm_q1  tt      125    dvt_pd_l -2.91, dl_pd_l +0.49         350.2      352.4      -0.87
snm_q0  ss      125    dvt_pd_r -2.79, dl_pd_r +0.67         385.9      387.3      -0.57
snm_q1  ss      125    dvt_pd_l -2.88, dw_pd_l -0.45         385.3      388.3      -1.15
snm_q0  ff      125    dvt_pd_r -2.86, dl_pd_r +0.70         305.4      317.2      -4.65
snm_q1  ff      125    dvt_pd_l -2.88, dl_pd_l +0.57         311.3      319.0      -2.99
snm_q0  sf      125    dvt_pd_r -2.82, dl_pd_r +0.68         369.2      372.5      -1.28
snm_q1  sf      125    dvt_pd_l -2.91, dl_pd_l +0.45         370.0      373.5      -1.34
snm_q0  fs      125    dvt_pd_r -2.86, dl_pd_r +0.69         324.9      327.4      -0.99
snm_q1  fs      125    dvt_pd_l -2.90, dl_pd_l +0.53         329.4      329.0      +0.16
wm_q    tt      -40    dvt_ax_l +2.84, dw_ax_l +0.55         346.1      342.6      +1.09
wm_qb   tt      -40    dvt_ax_r +2.84, dvt_ax_l +0.53        343.8      342.6      +0.60
wm_q    ss      -40    dvt_ax_l +2.87, dw_ax_l +0.50         296.6      288.6      +2.52
wm_qb   ss      -40    dvt_ax_r +2.88, dvt_ax_l +0.45        295.1      288.6      +3.23
wm_q    ff      -40    dvt_ax_l +2.82, dw_ax_l +0.61         398.1      396.6      +0.47
wm_qb   ff      -40    dvt_ax_r +2.79, dvt_ax_l +0.61        395.7      396.6      -0.48
wm_q    sf      -40    dvt_ax_l +2.84, dw_ax_l +0.54         303.1      298.6      +1.40
wm_qb   sf      -40    dvt_ax_r +2.85, dw_ax_r +0.49         300.8      298.6      +1.07
wm_q    fs      -40    dvt_ax_l +2.84, dw_ax_l +0.57         389.5      386.6      +0.91
wm_qb   fs      -40    dvt_ax_r +2.83, dvt_ax_l +0.59        387.3      386.6      +0.36
iread   tt      125    dvt_ra +2.37, dvt_rd +1.56            35.21      35.41      -0.76
iread   ss      125    dvt_ra +2.27, dvt_rd +1.65            27.42      27.50      -0.29
iread   ff      125    dvt_ra +2.47, dvt_rd +1.44            44.03      44.03      +0.01
iread   sf      125    dvt_ra +2.32, dvt_rd +1.60            31.20      31.26      -0.25
iread   fs      125    dvt_ra +2.42, dvt_rd +1.50            39.48      39.59      -0.39
======  ======  =====  ====================================  =========  =========  ======

Every simulated worst case meets its row, and every prediction lies within
its model's largest held-out error of its simulation. The least are the hold
SNM at ff, 317.2 mV against 200 mV, the write margin at ss, 288.6 mV on both
sides against 250 mV, and the read current at ss, 27.50 uA against 15 uA.
Each SNM lobe is least with the pull-down of its own side made stronger by
nearly 3 sigma, each write-margin side with its own access device weakened,
and the read current with both read devices weakened. The smaller side of
the write margin is formed at every corner now, and at ss it is 288.6 mV. The
read current is least at 125 C at every corner, where the uniform plans put
its ss worst case at -40 C and missed the simulation by 1.71 uA, and the
vertices in the fit bring the prediction to within 0.08 uA there.

24. Sizing step
===============

``doe pick STUDY`` chooses the widths of the smallest cell that meets every
binding row over corners, supply, temperature and mismatch ("Design-of-
Experiments Sizing Flow and Dual-Port 8T Bitcell on SG13G2", section 6.5).
It is the last step of ``make doe``. The study's ``pick`` line sets it, as
listed below.

===========  ==========================================================
option       sets
===========  ==========================================================
``-step``    the width grid, a whole number of the kit's 5 nm grid
``-rounds``  the rounds of search and candidate check
``-radius``  the local sphere of a mismatch row, in sigma, 3 by default
``-guard``   a mismatch row's first guard band in its sigma, 0.75 by
             default
``-judge``   the most candidates that one search judges
``-point``   the design-point study that checks a candidate
===========  ==========================================================

``studies/sram8t.tcl`` sets a 25 nm step, three rounds, 3 sigma, 0.75 and
5,000 candidates, with ``studies/sram8t_point.tcl`` as the check. The rows
come from the sign-off configuration that the study's cell names, every row
of the cell that is not a stretch row, with its corners and its ``at``
supplies and temperatures. A row's figure is the study's two-sided figure or
response read from the same bench, the write margin for ``write.wm``, and
``CELL.area_um2`` is the outline of ``bitcell::outline``. The models come
from ``build/doe/STUDY/models.tcl``, which ``doe study`` writes beside its
report. A model file whose model lacks a key or holds a coefficient that is
no number fails with its name.

A box edge that the step does not reach from the other edge is refused, so
that the grid always spans the box, and ``cells/sram8t/box_runs.tcl`` draws
its layout checks from the same grid. The grid of the bitcell's box holds
253,125 candidates. Their outlines fall
into area classes, and the search visits the classes from the least. In a
class it judges every candidate and takes the feasible one with the largest
least margin, each row's margin relative to its limit, the first in grid
order on a tie. A row held by an accepted model is feasible at a candidate
when the model's worst case over the row's conditions, at zero local offsets
or within the local sphere for a mismatch row, minus the model's largest
held-out error and the row's guard band still meets the limit. The worst case
over the sphere is solved exactly as a trust-region subproblem in the
eigenbasis of the model's local Hessian, which is the same at every
candidate, and a two-sided figure takes the smaller side. A mismatch row's
sigma is a third of the drop from the zero-offset value to the 3 sigma worst
case, and its guard band starts at 0.75 of it, two standard errors of the
mean minus 3 sigma of 40 samples. A row whose sizing-study model or figure is
rejected is not judged in the search and is checked at the candidate through
its design-point study (DR-27). A run of the sizing study that lost its value
in half select refuses every candidate whose access device is at least as wide
and whose pull-down is at most as wide, the two widths whose ratio sets the
half-select fight. The search judges whole classes and begins no class that
would take it past ``-judge`` candidates.

The search's pick is then checked. Its widths are written with the lengths of
the sizes table to ``build/doe/pick/round_N/sizes.tcl``, the design-point study
and its analyses run at them, and the cell is built at them in a copy of the
project and judged by ``signoff run signoff/sram8t.toml --only spec``. A
candidate whose design-point model of a binding figure is rejected, or whose
Monte Carlo comparison disagrees, cannot be decided and is left out of the
later rounds. A simulated worst case or a sign-off figure under its row's
limit is a miss by its shortfall, that row's guard band grows by it, and the
search starts again. A candidate with no miss is taken and written to
``cells/sram8t/sizes.tcl`` with a header that names the command, and read
back. When no candidate is taken the sizes table stays as it was, and its own
widths are checked in the same way, so that ``pick.md`` sets their predicted
and simulated worst cases side by side. ``doe pick`` ends on ``PICK PASS``
when a candidate is taken, ``PICK OPEN`` when none is and the pending row
``doe:pick`` gives the best least margin, and ``PICK FAIL`` otherwise, with
exit 1 on FAIL.

The figures below come from ``doe pick studies/sram8t.tcl`` on six workers in
a clean clone of commit 473b8e8, whose thin cell is the one of section 4 of
the datasheet, on the sizing and design-point run tables of ``make doe`` on a
clean clone of commit 232e971, and it ended in ``PICK OPEN`` after 10 min
1 s. The outline took 114.7 s for the 253,125 candidates, 203 area classes,
and the search judged 4,005 candidates of the 14 least classes in 130.0 s.
None is feasible. The check of the table's own widths ran 650 ngspice runs
in 354.4 s, its design-point plans resuming from the tables of ``make doe``.
``make doe`` on the clean clone of commit 232e971, with the cell drawn before
the last three outline attempts, ended the same way after 21 min 18 s for
the whole job, with 102 area classes and 4,870 candidates of the five least
judged, and the same best candidate. The table's widths and the best of the
infeasible candidates are listed below, in mV and uA.

==========================  =========  =========  ======  ======  ==========
row                         kept:      kept:      best:   best:   bound
                            predicted  simulated  pred.   margin
==========================  =========  =========  ======  ======  ==========
hold_snm                    design     317.2,     design          200
                            point      357.0      point
hold_snm_mismatch           design     354.2      design          200
                            point                 point
write_margin                352.0      288.6,     361.4   75.0    250
                                       363.6
write_margin_mismatch       326.8      350.0      336.1   31.5    250
write_margin_mismatch_slow  274.6      294.8      285.1   -20.4   250
read_current                31.85      27.50,     22.93   2.6     15
                                       31.89
read_current_mismatch       28.16      27.29      20.08   -0.96   15
==========================  =========  =========  ======  ======  ==========

The kept widths are w_pu 0.15, w_pd 0.30, w_ax 0.15, w_rd 0.30 and w_ra 0.30
um at 7.939 um2, the least outline of the grid, and the best candidate w_pu
0.15, w_pd 0.15, w_ax 0.25, w_rd 0.15 and w_ra 0.15 um at 8.058 um2. A
simulated figure with two values gives the design-point worst case over the
3 sigma sphere first and the sign-off figure second. The best candidate's
margins are in the unit after the largest held-out error and the guard band.
Its least margin is -8.1 %, where the slow write row is predicted at
285.1 mV, less 36.3 mV of held-out error and a 19.1 mV guard band against
250 mV, and the mismatch read current binds too. The sizing-study models lie
within their held-out errors of the simulations, 274.6 mV against 294.8 mV
on the slow write row at the kept widths, but those errors are wider than the
rows leave, so no candidate of the judged classes is feasible. Larger area
does not help the slow write row, whose predicted worst case falls as w_pu or
w_pd grows. No candidate is taken, the sizes table keeps its widths, and the
row doe:pick gives the best least margin.

25. Tests
=========

``make test`` runs the tool's tests beside the bench tests. The cases are
listed below.

====================  ======================================================
file                  covers
====================  ======================================================
doe_plans.test        balanced, orthogonal Plackett-Burman columns for all
                      six sizes, the fold-over and its cleared aliases,
                      factorial grids down to one factor, one point per
                      stratum, seed repeats, maximin picks, the pinned
                      generator words and hypercube, coding, plan and study
                      files with point indices that are no whole numbers, a
                      factor kept twice and a byte-order mark, the plan-size
                      rule just under and at its edge, and ``bin/doe plan``
                      for the bitcell's 41 factors, the design point's 36,
                      ten factors, a study whose second plan fails, a plan
                      path that is a folder and a plan beside a run table of
                      other points
doe_fit.test          coefficients, R2, adjusted R2, Q2, PRESS, RMS residual
                      and condition number against numpy's ``lstsq``,
                      ``cond`` and hat matrix to 1e-9 relative for a linear,
                      an interaction, a full quadratic and a log model, the
                      rank check, selection by PRESS and the half rule,
                      garbled and too small run tables, among them an extra
                      column, a cut last line and a byte-order mark, and
                      held-out tables that lack a point of the held-out plan
                      or share one with the fit table, each named with its
                      file and line
doe_rules.test        the held-out rule just inside, at and just past 10 %,
                      spreads and the smaller of two sides in both orders
doe_corner.test       the five kit libraries, the ngspice operating point at
                      (-0.5, +0.5) and garbled libraries
doe_study.test        main effects, Lenth's pseudo standard error with an
                      odd and an even median, kept factors in both orders,
                      curvature, flags and seeds, mirror pairs,
                      ``bin/doe screen`` on the folded and unfolded tables
                      of section 9 and on a flag of 7, the study verdicts of
                      section 10 from committed tables, among them rows of
                      no response and rows named twice, a design point of
                      one size and a reason that starts with its figure, and
                      the whole smoke study chain with its held-out points
                      apart from its fitted ones
doe_runner.test       the local model copy and its offsets, the width and
                      length factors against plain instances drawn wider,
                      shorter and narrower, point settings, the smoke plan
                      complete, resumed, on one worker and through GNU
                      parallel, reference seeds, the failures of section 16
                      and the refusal to fit them, kits other than
                      ihp-sg13g2 or none, an unknown bench, resumes refused
                      for a cut table, a missing settings file and other
                      points, each leaving the table and the plan as they
                      were, and the agreement with ``signoff sim`` at tt and
                      ss
doe_analyse.test      the ranking of known polynomials, among them an
                      interaction that turns a factor's sign at one point,
                      ties, unequal effects in both orders and a log model,
                      the check plan's two largest effects, the check
                      allowance just inside and just past it on both sides,
                      a swapped sign and a lost flag, analysis points and
                      design sizes refused at their lines, a design width
                      the sizes table lacks and a garbled sizes table, both
                      failing with the file named, a run refused at other
                      widths that keeps its widths file, the design-point
                      verdict against a sizing-study row, the analysis
                      verdicts of section 21 from committed tables, among
                      them a row of a point the study lacks, and the smoke
                      design-point study and its analysis
doe_compare.test      the family intervals against their quantiles to four
                      figures, the normal, t and chi-square at known points,
                      log Gamma below 0.5 against Python's, the
                      Pitman-Morgan statistic and the mean difference
                      against hand calculations, a sample quantile between
                      two order statistics, a linear model in unit normals
                      whose sigma is the root sum of its coefficients over
                      3, a pure square of known mean and variance, the
                      smaller side of two, both intervals and both paired
                      tolerances just inside and just past each bound on
                      both sides, the yield bound against a hand
                      calculation, offsets past 3 sigma refused in a plan of
                      factors and run at 3.5 sigma in a paired plan, study
                      files and specification rows, and the verdicts of
                      section 22 from committed tables, among them missing
                      and garbled kit and paired tables, tables made at
                      other widths and a row of a point the study lacks
doe_worst.test        the trust-region subproblem on the two local parts of
                      section 23, a hard case, a linear part least at 3
                      sigma against its gradient, an optimum inside the
                      sphere, a convex part on spheres of radius 1 and 0.5,
                      a flat direction that the gradient misses and a
                      rotated part against a scan of the circle, box
                      vertices with unequal values in both orders, a supply
                      least inside the box that only the Newton search
                      finds, a log model, garbled models, the scan and its
                      zero direction, study files, the verdicts of section
                      23 from committed tables and the smaller-side table
                      with one side rejected
doe_pick.test         the rows of a configuration and of the bitcell, inline
                      tables, the width grid and a step off the kit's grid,
                      the least-area feasible point of a two-width problem
                      with analytic models, two candidates of unequal area
                      and two of equal area and unequal least margin, each
                      in both orders, a row 0.01 mV past and inside its
                      limit after the guard band, the judge limit, a
                      rejected model's row left to the design-point check,
                      half-select losses, a miss that grows its row's guard
                      band, undecided candidates, rounds that run out and
                      leave the sizes table as it was, the verdicts, a sizes
                      table written and read back equal, and garbled,
                      partial and missing model files
doe_package.test      each call of a doe proc against the order of section
                      26, found in command places, in bodies and scripts
                      passed as arguments and in qualified names, a call
                      planted from statistics.tcl into rules.tcl, the file
                      loaded just after it, which fails, and the same call
                      with the two files swapped, which passes, a call at
                      load time, and a missing, an unloaded and a garbled
                      file, a body that does not read and a proc defined
                      inside another command, each failing with the file
                      named
====================  ======================================================

The run tables of ``doe_fit.test`` are generated by
``tests/cases/doe/fit/make_tables.tcl`` from polynomials with unequal
coefficients and a small seeded noise, and the garbled corner libraries by
``tests/cases/doe/corner/make_cases.tcl``. The screening, verdict and design-point
tables are generated by ``make_tables.tcl`` beside them, the design-point
check tables from the check points of the models fitted on its run tables,
with the effect of dvt_pd_l moved by 20 mV in ``missed/``, and the kit,
paired and local-round tables of the comparison tests with unit normals
drawn there, once as the polynomial predicts, once with the kit offsets
doubled and 5 mV added to the paired and local runs, and once with 5 mV
added to the paired runs alone, and the worst-case tables of the worst-case
tests, once as the model predicts and once 30 mV off at the worst set. The one-line
variants of the design-point test study are written from it by
``make_studies.tcl``. The pinned generator words
and hypercube of ``tests/cases/doe/pinned/`` are computed again in Python
integers by ``make_pinned.py``, so they do not come from the package they
check. The planted fault
flip_coefficient_sign negates the first linear coefficient of every fit, and
the faults check of ``signoff run`` requires ``doe_fit.test`` alone to fail
with ``FAILED: fit_linear_numpy``. The planted fault swapped_effect_sense
takes every effect of the ranking from +1 down to -1, and the faults check
requires ``doe_analyse.test`` to fail with ``FAILED: rank_known_centre``.
The planted fault swapped_chi_square_tails swaps the two chi-square
quantiles of the sigma interval, and the faults check requires
``doe_compare.test`` to fail with ``FAILED: family_sigma_bounds``. The
planted fault no_hard_case skips the hard case of the trust-region
subproblem, and the faults check requires ``doe_worst.test`` to fail with
``FAILED: trust_region_product``. The planted fault upward_call makes
``doe::sample_sigma`` call ``doe::spread`` of rules.tcl, and the faults check
requires ``doe_package.test`` to fail with ``FAILED:
package_calls_downward``. The same patch is applied by that test to a scratch
copy of doe/.

26. Package files
=================

``package require doe`` reads ``doe/pkgIndex.tcl``, which sources
``doe/doe.tcl``, and that file loads the files below in the order given.
Each file calls only its own procs and those of the files loaded before it,
so that the data flow runs one way, from the tables and statistics at the
top of the list to the analyses at its end. ``bin/doe`` sits above them all.
``doe_package.test`` reads every file, finds each call of a doe proc and
fails on a call into a file loaded later.

==================  ==================================================
file                holds
==================  ==================================================
table.tcl           numbers, text files, CSV plans and run tables
random.tcl          the seeded generator, uniform and normal draws and
                    permutations
factors.tcl         the factor table and its coding to -1 to +1
statistics.tcl      the mean, sample sigma and quantiles, the normal, t
                    and chi-square distributions, the family intervals,
                    the paired reference and the yield bound
rules.tcl           the plan-size rule, the held-out rule, the spread
                    and the smaller of two sides
screening.tcl       main effects, Lenth's pseudo standard error, kept
                    factors, curvature and mirror pairs
model.tcl           model terms, Householder least squares, fit
                    indicators and selection by PRESS
plans.tcl           Plackett-Burman, factorial and Latin hypercube plans
                    and plan files
corner.tcl          the kit's corner libraries and their interpolation
study.tcl           study files and the plans of a study, with the plan
                    of a kind and whether a plan reaches past -1 and +1
runner.tcl          plan points through the benches, run tables, the
                    design widths and their widths file, and a plan run
                    or read as a finished run table
fitting.tcl         the points a response may use, its fit and held-out
                    check over every group, and the two-sided figures
report.tcl          the fit of ``doe fit`` with its held-out table, the
                    report lines of ``doe fit``, ``doe screen`` and the
                    study, and the model file that the sizing step reads
specification.tcl   specification rows, the pending list and the runs of
                    a figure on a study cut down to it
pipeline.tcl        screening and the whole study, with its rounds of
                    added hypercube points, its verdict and its report
compare.tcl         the polynomial and kit Monte Carlo, the paired
                    reference and the yield
worst.tcl           worst-case factor sets in the local sphere
analysis.tcl        the design-point ranking, its ngspice check, the
                    analysis verdict and its report
pick.tcl            the sizing step, its rows, width grid, search,
                    rounds, candidate check, sizes table and report
==================  ==================================================
