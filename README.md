# Dual-port 8T bitcell and DOE sizing flow on IHP SG13G2

## 1. Design

The block is a dual-port 8T SRAM bitcell, `sram8t_cell`, in IHP SG13G2 1.2 V CMOS, built from sg13_lv_nmos and sg13_lv_pmos only. A 6T core holds the data and is written through the write port (wwl, wbl, wblb). A two-transistor stack forms the decoupled read port (rwl, rbl), so reading never disturbs the storage nodes. The 8x8 array `sram8t_array` places 64 of them, and a pattern bench writes and reads it back. A design-of-experiments (DOE) sizing tool in Tcl, the package `doe`, chooses the widths. Its plans, fit, runner, studies, analyses and sizing step are built. The sizing step takes no candidate on the present models, so the sizes in `cells/sram8t/sizes.tcl` are still those set by hand, and the row `doe:pick` of `signoff/pending` says why.

The same sizes table drives the xschem schematic, the Magic layout generator and the benches. The layout is painted by a Magic Tcl script under the kit's logic rules, with its own NWell and substrate ties, and is never copied from a kit cell. The cell's figures and their margins are in its datasheet, "sram8t_cell, dual-port 8T SRAM bitcell", and the findings of the plan's review with the tests that cover them are in "Design review of the 8T bitcell and DOE flow", both under doc/.

## 2. Tools

The project needs the tools below, all found on PATH. Every ngspice run sets `PDK=ihp-sg13g2`, because the machine's default kit is another one. The Makefile exports it.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch |
| xschem | netlist of the schematic, with sizes from `sizes.tcl` |
| Magic | layout generator and extraction |
| Netgen | LVS, run by `signoff` |
| ngspice | benches |
| KLayout | the kit's DRC deck, run by `signoff` |
| tclsh 8.6 | the `doe` package, layout geometry, bench post scripts, tests |
| /usr/bin/python3 with NumPy | the second fit that the DOE tests compare with |
| GNU parallel | runs the DOE job list, tested in `make test` |
| gnuplot | the plots of the DOE Monte Carlo comparison |

The Debian packages among them, Tcl, make, patch, Python 3 with NumPy, GNU parallel and gnuplot, are listed in `.ci/packages`. `make doe`, `make compare` and `make test` first make the target `packages`, which installs those of the list that are missing with apt-get, through sudo where the user is not root. It does nothing where all are installed, and where apt-get fails it stops make with a message. `.ci/run` installs from the same list. The other tools and the kit under PDK_ROOT come with the machine and are not installed by the project.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## 3. Commands

The main job is the DOE study of the bitcell. It screens the 41 factors on a folded Plackett-Burman plan, fits a model of each figure on a Latin hypercube, checks each model on 100 held-out ngspice points and writes `build/doe/sram8t/report.md`. It ends on one verdict line. `DOE PASS` means every model is accepted, and `DOE OPEN` that each rejected model stands in `signoff/pending` as `doe:fit:RESPONSE` with its figure, and both exit 0. `DOE FAIL` exits 1. The design-point study and its analysis follow, the ranking, its ngspice check, the Monte Carlo comparison with the kit's 40-run Monte Carlo and the worst-case factor sets at the five corners, in `build/doe/sram8t_point/analysis.md`, ending on `ANALYSIS PASS`, `OPEN` or `FAIL`. The sizing step ends the job. It searches the width grid for the least area that the sizing study's models hold every binding row at, checks its pick by the design-point study and signoff's rows, writes the sizes table when a pick is taken and `build/doe/sram8t/pick.md` in any case, and ends on `PICK PASS`, `OPEN` or `FAIL`. `make compare` runs the analysis alone on the design-point run tables committed in `tests/cases/doe/sram8t_point/`, as CI does. Beside them, `make signoff` builds the netlists and the layouts of the cell, the tile and the array and signs them off.

    make doe
    make compare
    make signoff

The tests build the netlist and the layout that their bench cases use, run the project's own scripts on committed cases and end on a line `N passed, N failed`.

    make test

A failed case listed in `tests/known_misses` with its reason is counted among the failed ones and printed as a known miss, but does not fail the run. The list holds one case, `screen_unfolded_keeps_true_factors`, so a clean run ends on `N passed, 1 failed` and exits 0. Any other failed case makes `make test` exit 1.

The DOE front end writes the plans of a study, runs them through the benches into run tables, and fits the tables. For a design-point study, whose widths come from the cell's sizes table, it also ranks the factors at each analysis point and checks the largest effects in ngspice. `make doe` runs the sizing study `studies/sram8t.tcl`, the design-point study `studies/sram8t_point.tcl` and its analysis, and the sizing step, and ends on the step's verdict line. Its method is in "doe, the DOE sizing tool method" under doc/.

    bin/doe plan studies/sram8t.tcl
    bin/doe run studies/smoke.tcl
    bin/doe run STUDY -jobs JOBS.txt && parallel --jobs 8 < JOBS.txt && bin/doe collect STUDY
    bin/doe fit STUDY -table RUNS.csv -heldout HELDOUT.csv
    bin/doe screen STUDY -table RUNS.csv
    bin/doe study STUDY
    bin/doe study STUDY -tables FOLDER
    bin/doe analyse studies/sram8t_point.tcl
    bin/doe pick studies/sram8t.tcl

`bin/doe_benchmark` times the worker pool on a 140-point plan, and `tests/doe_agreement.tcl tt ss ff sf fs` compares the runner's bench figures with `signoff sim` at the corners.

`make netlist` and `make layout` build the views alone, the cell, the mirrored 2 x 2 tile `sram8t_tile` that `cells/sram8t/block.tcl` places (BLOCK_NAME, BLOCK_ROWS and BLOCK_COLUMNS set its name and size for a larger block) and the 8x8 array that `cells/sram8t_array/layout.tcl` places through it, and `klayout -zz -r doc/layout_pictures.py` draws their pictures under doc/, and `make sweep` reruns the pull-down sweep that chose the planted fault. CI runs `.ci/run`, which installs what it uses, builds, tests, signs off and prints the pending list.

## 4. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| doe/ | the DOE package |
| bin/ | the DOE front end |
| studies/ | DOE study files |
| cells/sram8t/ | schematic, symbol, sizes table, layout geometry, Magic generator and block placer |
| cells/sram8t_array/ | layout script and LVS netlist script of the 8x8 array |
| benches/ | ngspice decks and their post scripts |
| signoff/ | configuration, locked limits copy, pending list, and the benches of the second simulations that `make test` runs through `signoff sim` |
| tests/ | test runner and tests, cases/ (own inputs), faults/ (planted faults) |
| doc/ | datasheet, DOE method note and design review |
| .ci/ | CI job, package list and its install script |
