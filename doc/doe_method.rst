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
``auto_path``, and uses nothing outside Tcl itself.

This note covers the core of the tool, which works on files and runs no
simulator. The runner, the analyses and the sizing step are not built yet and
stand in the pending list under ``doe:*``.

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
``doe fit STUDY``          fits each response of the study to the run table
                           given by ``-table``, judges it on the table given
                           by ``-heldout``, and writes the report to stdout
                           and to ``-report``
``doe run``, ``analyse``,  not built yet, exit 2 with a message
``pick``, ``study``
=========================  ==================================================

``doe fit`` exits 1 when the held-out rule rejects a model, and every
command exits 1 with a message that names the file and line on a missing or
garbled input.

3. Study files
==============

A study is a Tcl file under ``studies/``, run in a safe interpreter that knows
four commands. They are listed below.

=============================================  ==============================
command                                        sets
=============================================  ==============================
``factor NAME LOW HIGH KIND``                  a factor and its physical range
``response NAME ?-transform log? ?-keep L?``   a response and the factors it
                                               keeps after screening
``sides FIGURE FIRST SECOND``                  a figure that is the smaller
                                               of two responses
``plan NAME -kind K ...``                      a plan, of kind screening,
                                               hypercube, heldout or factorial
=============================================  ==============================

The kinds are size, supply, temperature, process and local. ``studies/sram8t.tcl``
holds the 25 factors of the bitcell: the five widths from 0.15 to 0.60 um,
vdd from 1.08 to 1.32 V, temp from -40 to 125 C, nproc and pproc from -1 to
+1, and dvt and dbeta of each of the eight devices from -3 to +3 sigma. With
all five widths at 0.60 um the outline from ``bitcell::outline`` is 11.87 um2,
within the specification's 12 um2 cell area.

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
mos_tt and mos_ff exactly at their points, and mos_sf and mos_fs within half
a unit of the last decimal that the kit prints, because the kit rounds them.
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
its first columns, and adds the study's centre points. The 12, 20, 24, 36 and
44 run designs are cyclic shifts of one generator row with a last row of -1.
The 28 run design has three blocks of nine columns whose first nine rows are
published, and its next rows repeat the blocks in the orders C A B and B C A.
For the bitcell's 25 factors this is 28 runs, plus four centre points.

Full factorial plans at two or three levels are built with the first factor
changing fastest, for small factor counts and for tests.

The response-surface plan is a Latin hypercube. Each column is a permutation
of the run count's strata, with every point at its stratum's centre, so each
column holds exactly one point per stratum. A fixed number of candidates is
drawn from a 64-bit linear congruential generator under the study's seed, and
the candidate with the greatest least distance between two of its points is
kept (maximin). The held-out plan is a second hypercube under another seed.

Plans are written as CSV. The columns are listed below.

==================  ==================================================
column              holds
==================  ==================================================
point               the point's index, from 1 in plan order
coded_NAME          the coded value of each factor, -1 to +1
NAME                the physical value of each factor
==================  ==================================================

A plan or run table is read back only when its points count up from 1, every
coded value lies within -1 to +1, and every physical value is the decoded
coded value.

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
over the hypercube runs. An error of exactly 10 % is within. The report gives
the largest and the RMS held-out error in the unit and as a share of the
spread, and the held-out point of the largest.

Hold SNM and write margin are each the smaller of two sides, and the minimum
has a kink that no polynomial follows. Each side is therefore its own
response, a study names the pair with ``sides``, and ``doe::smaller_of`` takes
the smaller prediction point by point. ``doe fit`` judges the smaller of the
two side predictions against the smaller of the two simulated sides as well.

9. Tests
========

``make test`` runs the tool's tests beside the bench tests. The cases are
listed below.

====================  ======================================================
file                  covers
====================  ======================================================
doe_plans.test        balanced, orthogonal Plackett-Burman columns for all
                      six sizes, factorial grids, one point per stratum, seed
                      repeats, maximin picks, coding, plan and study files,
                      the plan-size rule just under and at its edge, and
                      ``bin/doe plan`` for the bitcell's 25 factors and a
                      140-run hypercube of ten factors
doe_fit.test          coefficients, R2, adjusted R2, Q2, PRESS, RMS residual
                      and condition number against numpy's ``lstsq``, ``cond``
                      and hat matrix to 1e-9 relative for a linear, an
                      interaction, a full quadratic and a log model, the rank
                      check, selection by PRESS and the half rule, and
                      garbled run tables
doe_rules.test        the held-out rule just inside, at and just past 10 %,
                      spreads and the smaller of two sides in both orders
doe_corner.test       the five kit libraries, the ngspice operating point at
                      (-0.5, +0.5) and garbled libraries
====================  ======================================================

The run tables of ``doe_fit.test`` are generated by
``tests/cases/doe/fit/make_tables.tcl`` from polynomials with unequal
coefficients and a small seeded noise, and the garbled corner libraries by
``tests/cases/doe/corner/make_cases.tcl``. The planted fault
flip_coefficient_sign negates the first linear coefficient of every fit, and
the faults check of ``signoff run`` requires ``doe_fit.test`` alone to fail
with ``FAILED: fit_linear_numpy``.
