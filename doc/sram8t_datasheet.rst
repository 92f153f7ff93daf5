.. ----------------------------------------------------------------------------
.. sram8t_datasheet.rst : datasheet of the dual-port 8T bitcell
.. ----------------------------------------------------------------------------

=======================================
sram8t_cell, dual-port 8T SRAM bitcell
=======================================

1. Description
==============

sram8t_cell is a dual-port 8T SRAM bitcell in IHP SG13G2 1.2 V CMOS, built from
sg13_lv_nmos and sg13_lv_pmos only. A 6T core holds the data and is written
through the write port. A two-transistor stack forms the decoupled read port,
so a read never disturbs the storage nodes. The cell carries its own NWell and
substrate ties and is drawn by a Magic Tcl generator under the kit's logic
rules.

Each figure below names the run that made it. The last whole ``signoff run
signoff/sram8t.toml`` is the one made by ``.ci/run`` on a clean clone of
commit aedae99 on two cores, which ended in SIGNOFF OPEN with the thin
cell's outline goal as its only open item (sections 4 and 5). The first whole run with the array drawn,
named in section 11.2, ended in SIGNOFF PASS.

2. Ports
========

The ports are listed below in the order of the schematic's subcircuit.

======  =========  ======================  =====================================
port    direction  layout                  function
======  =========  ======================  =====================================
wwl     input      Metal3, full width      write wordline
wbl     inout      Metal2, full height     write bitline, true side
wblb    inout      Metal2, full height     write bitline, complement side
rwl     input      Metal3, full width      read wordline
rbl     inout      Metal2, full height     read bitline, held at VDD to read
vdd     inout      Metal2, full height     supply, also the NWell tie
vss     inout      Metal2, full height     ground, also the substrate tie
======  =========  ======================  =====================================

The word lines run on Metal3 rather than Metal2, because the thin cell
carries five vertical Metal2 lines (the three bit lines and both supplies).
vss also runs on Metal3 along the top band and on Metal1 along the bottom band.

The storage nodes q and qb and the read stack node rmid are internal. q and qb
are labelled on Metal1 in the layout, so benches can reach them by name.

3. Devices and sizes
====================

The devices are listed below with their drawn sizes from
``cells/sram8t/sizes.tcl``. The read driver turns on when q is 0.

======  ============  ======  =====  ======  ======  =========================
device  type          gate    drain  source  W x L   role
======  ============  ======  =====  ======  ======  =========================
pu_l    sg13_lv_pmos  qb      q      vdd     0.15 x  pull-up, left
                                             0.45
pu_r    sg13_lv_pmos  q       qb     vdd     0.15 x  pull-up, right
                                             0.45
pd_l    sg13_lv_nmos  qb      q      vss     0.30 x  pull-down, left
                                             0.13
pd_r    sg13_lv_nmos  q       qb     vss     0.30 x  pull-down, right
                                             0.13
ax_l    sg13_lv_nmos  wwl     wbl    q       0.15 x  write access, left
                                             0.13
ax_r    sg13_lv_nmos  wwl     wblb   qb      0.15 x  write access, right
                                             0.13
rd      sg13_lv_nmos  qb      rmid   vss     0.30 x  read driver
                                             0.13
ra      sg13_lv_nmos  rwl     rbl    rmid    0.30 x  read access
                                             0.13
======  ============  ======  =====  ======  ======  =========================

The DOE tool's sizing step, the last part of ``make doe``, searches a 25 nm
grid of the sizing study's width box for the least outline at which the
sizing study's models hold every binding row. Run as ``doe pick
studies/sram8t.tcl`` on the thin cell of commit 473b8e8, on the run tables of
``make doe`` on a clean clone of commit 232e971, it judged 4,005 candidates of
the 14 least area classes and found none feasible, because the models'
largest held-out errors, 36.3 mV for the write margin and 5.33 uA for the
read current, take more than the mismatch rows leave. Its best candidate has
a least margin of -8.1 %, on the slow write row and the mismatch read
current. The sizes below therefore stay those chosen by hand, whose outline,
7.939 um2, is already the least of the grid, and the step stands in
``signoff/pending`` as doe:pick. The method note, section 24, sets the step's
predicted worst cases beside the simulated ones at these sizes.

The sizes were chosen by hand from the runs of ``tclsh
cells/sram8t/size_runs.tcl``, which runs the four benches with ``signoff sim
--schematic`` on each candidate at every corner of the rows, with 40 mismatch
samples where a row asks for them. The table below gives the worst value of
each row at commit 8dc2124, when the pull-up was 0.25 um long, for those sizes
and for the candidates that change one size.

===========  ======  ======  ======  ======  ======  ======  =======
candidate    hold    write   write   half    read    read    leakage
             (mV)    (mV)    3 sig   select  (uA)    3 sig   (pA)
                             (mV)    (mV)            (uA)
===========  ======  ======  ======  ======  ======  ======  =======
l_pu 0.25    375.2   333.6   296.8   123.5   31.89   27.25   30.10
l_pu 0.13    389.9   264.6   227.1   155.5   31.89   27.25   29.03
l_pu 0.18    384.1   310.6   272.0   140.0   31.89   27.25   30.41
w_pd 0.40    367.6   322.6   285.7   140.9   31.89   27.25   35.88
w_ax 0.20    375.2   314.6   284.2   131.7   31.89   27.25   30.41
w_rd, w_ra   375.2   333.6   296.8   123.5   24.10   19.94   25.03
0.20
===========  ======  ======  ======  ======  ======  ======  =======

The reasons for each size follow from these runs.

- The pull-up is the narrowest device, 0.15 um, and is drawn 0.45 um long.
  Write margin is the tightest binding row, and the pull-up length is its
  lever, as the pull-up length table below shows.
- The pull-downs are 0.30 um wide, the width of a contacted active. At
  0.40 um the write margin falls by 11 mV and the leakage rises by 5.8 pA,
  while the half-select margin gains 17 mV that no row needs.
- The access devices stay at 0.15 um. At 0.20 um the write margin falls by
  19 mV, because the kit's model makes the 0.15 um device the stronger one per
  width.
- The read devices are 0.30 um wide. At 0.20 um the read current's mean minus
  3 sigma is 19.9 uA against the 15 uA limit, and at 0.30 um it is 27.3 uA.
- All lengths but the pull-up's are 0.13 um. A 0.18 um read access device gave
  more read current and more leakage (36.8 pA), so the longer length buys
  nothing.

The project row write_margin_mismatch_slow judges the write margin's mean
minus 3 sigma at ss and sf, -40 C and 1.08 V, where the review of the signed-off
cell found 238.4 mV at ss and 242.1 mV at sf for the 0.25 um pull-up. The
table below gives the pull-up length candidates of ``size_runs.tcl``, run on
the working tree that became commit 7b1ede8 with the other sizes as in that
commit, and the outline from ``bitcell::outline``. The slow column is the new row and the
tt column the locked write_margin_mismatch row.

======  ======  ======  ======  ======  ======  =======  =======
l_pu    hold    write   write   write   half    leakage  area
(um)    (mV)    (mV)    3 sig   3 sig   select  (pA)     (um2)
                        tt      slow    (mV)
======  ======  ======  ======  ======  ======  =======  =======
0.25    375.2   333.6   296.8   246.0   123.5   30.10    9.401
0.30    369.8   342.6   308.5   255.9   115.4   29.99    9.623
0.35    365.0   350.6   317.9   264.4   108.8   30.06    9.846
0.40    360.8   357.6   325.6   271.5   103.2   30.25    10.068
0.45    357.0   363.6   332.0   277.4   96.9    30.53    10.291
0.50    353.5   368.6   338.2   283.1   91.3    30.87    10.513
======  ======  ======  ======  ======  ======  =======  =======

Each 0.05 um of pull-up length adds 5 to 9 mV of write margin and costs 3.5
to 5.5 mV of hold SNM, 5.5 to 8 mV of half-select SNM and 0.22 um2. The slow
row's figure also moves with the draw of its 40 samples. Whole ``signoff run``
runs of the same tree on the extracted netlist at 0.40, 0.45 and 0.50 um gave
261.4, 279.1 and 270.3 mV, so the draw moves it by about 10 mV. The cell takes
0.45 um, which keeps 27 mV above the limit in the schematic run and gave
279.1 mV after extraction, at 10.29 um2.

The schematic-level runs differ from the signed-off ones in their mismatch
figures, because the extracted netlist numbers its devices in another order and
so draws other samples. The nominal margins and currents agree within 0.01 mV
and 0.01 uA. The leakage is about 1 pA lower on the extracted netlist, which
carries the drawn junction areas.

4. Layout
=========

The cell is drawn thin: every active runs vertically, parallel to the bit
lines, and every gate horizontally. From left to right it holds the read
column (rd under ra), the left column (pd_l under ax_l), the two pull-ups in
one NWell strip and the right column (ax_r under pd_r). One poly line, stepped
up in the gap to the NWell, is the gate of rd, pd_l and pu_l, and a second
one the gate of pu_r and pd_r. The pull-ups keep their 0.45 um length, so
their gates are 0.45 um tall, and the left pull-up's column with the NWell
around it sets the height. The cross coupling runs on Metal1. qb runs from
the right pull-up's drain over pu_l to its pad in the left NWell gap, and q
runs from the left pull-up's drain down its column and over the gate of pu_r
to its pad in the right NWell gap. The rwl and wwl pads of ra and ax_l sit
between the read and left columns, each beside a narrowed drain of the other
column, and the ax_r pad at the right edge.

The NWell tie is a 0.32 um n+ region with its own contact at the foot of the
left pull-up's column, and the source of pu_l is butted to it without a
contact of its own. The substrate tie is a p+ stretch of the right column
that starts 0.30 um past the gate of pd_r and reaches into the room of the
ax_r pad, tied to the source of pd_r through the silicide and with a contact
of its own. It stops 30 nm under the top edge and 105 nm before the right
edge, so that the pSD which Magic grows around it stays inside the outline. A
strip of the source 100 nm wide stays n+ on its left, which keeps its pSD
420 nm from that of the pull-ups, past the 370 nm over which Magic would
bridge the two.

The picture below is drawn by ``klayout -zz -r doc/layout_pictures.py`` from
the GDS that ``make layout`` writes.

.. image:: sram8t_cell.png

The outline that ``signoff`` measures is the bounding box of the GDS,
3.950 um by 2.010 um, 7.940 um2. ``bitcell::outline`` in
``cells/sram8t/geometry.tcl`` computes the same box from the sizes, and
``tests/geometry.test`` compares the two at the committed sizes and four other
size sets.

The work order "Thin-cell layout of sram8t_cell, with a mirrored 2 x 2 tile"
bounds the outline at 7.0 um2, with a goal of 5.0 um2. The first thin cell
was 3.980 um by 2.150 um, 8.557 um2. Three attempts brought it down, and each
was kept only after a whole ``signoff run signoff/sram8t.toml`` of its tree
with every bitcell row met after extraction, and after a run of ``tclsh
cells/sram8t/box_runs.tcl`` with 40 or 60 draws found it clean at every point
of the sizing box it drew. The attempts are listed below with what limited
each.

=======  ====================================  ==============  ===========================
attempt  change                                outline         limit found
=======  ====================================  ==============  ===========================
1        NWell tie with its own contact and    3.980 x 2.040   the left pull-up's column
         the source of pu_l butted to it, q    um, 8.119 um2   and the left column each
         route over the gate of pu_r, the                      need 2.01 um, and Magic's
         wwl pad and rwl via moved                             pSD grows 30 nm past the
                                                               substrate tie at the top
                                                               and right edges
2        substrate tie's contact 90 nm under   3.980 x 2.010   pSD still grows 30 nm past
         the band's middle, its p+ 30 nm       um, 8.000 um2   the tie at the right edge
         under the top edge
3        substrate tie in the right column,    3.950 x 2.010   the ax_r pad and the tie's
         105 nm short of the right edge        um, 7.940 um2   0.25 um2 of pSD hold the
                                                               right edge at 0.39 um
=======  ====================================  ==============  ===========================

The outlines are those of ``signoff run`` on the trees of commits 9a60f55,
a3645b4 and 8d37e27. The bound of the work order is still missed, and the
floorplan cannot meet it at the committed sizes. Bottom up, the left
pull-up's column holds the NWell tie 0.26 um from the edge (0.24 um of NWell,
raised so that the mirrored row's tie stays 0.21 um away), the tie with its
contact, 0.32 um, 0.30 um of source that pSD needs around the gate (pSD.i),
the 0.45 um gate, 0.07 um to the widened drain, the 0.30 um drain contact and
0.31 um of NWell, 2.01 um in all. The left column needs the same height,
because the rwl pad sits beside its drain. A tie beside the pull-ups must keep
the same 0.30 um from their gates, which widens the NWell strip by 0.23 um or
more and still leaves the cell 1.96 um tall. Across the cell, five active columns of 0.30 um, the two NWell gaps of
0.62 um, the 0.24 um between the pull-ups that their end caps need, the end
caps at both edges (0.27 um each) and one active space between the read and
left columns come to 3.73 um. The floorplan therefore cannot come under
7.5 um2. The bound is a [[goal]] of ``signoff/sram8t.toml``, which the
``signoff run`` fails, and it stands in ``signoff/pending`` as
sram8t:goals:sram8t_cell.area_um2 with the best outline (section 12).

The cell is drawn to abut mirrored about both axes. Rows share a band of
0.30 um at the top and bottom edges, where the bit-line, vss and tie contacts
of mirrored neighbours fall on each other, and columns abut at the drawn
edge. ``bitcell::placements SIZES ROWS COLUMNS`` gives the lower left corner
of each placed outline and its orientation (N, FN, FS, S), and
``cells/sram8t/block.tcl`` places a block with it. The 2 x 2 tile
sram8t_tile, 7.90 um by 3.72 um, is built by ``make layout`` and checked as a
second cell, with the LVS netlist of ``cells/sram8t/block_netlist.tcl``. Each
column's vdd line is its own piece in the tile, listed as joined, since only
the level above the block connects the columns' vdd lines.

.. image:: sram8t_tile.png

The generator must stay clean wherever the sizing step may pick, that is at
every point of the 25 nm grid over the sizing study's box, with the lengths of
``sizes.tcl``. ``tclsh cells/sram8t/box_runs.tcl`` builds both corners of the
box and six points drawn on the grid with seed 21, each in a copy of the
project with its own ``sizes.tcl``, checks each with ``signoff run
signoff/sram8t.toml --only drawn`` and compares ``bitcell::outline`` with the
bounding box of the GDS, and ``tests/box_runs.test`` checks its reading of the
box, its draws and its verdicts. Its run on commit 342a7bb is listed below,
with the widths in um.

========  =====  =====  =====  =====  =====  ===============  ======  =====  =====
point     w_pu   w_pd   w_ax   w_rd   w_ra   outline (um)     GDS     drc    lvs
========  =====  =====  =====  =====  =====  ===============  ======  =====  =====
smallest  0.150  0.150  0.150  0.150  0.150  3.950 x 2.040    same    pass   pass
largest   0.500  0.500  0.250  0.500  0.500  5.150 x 2.010    same    pass   pass
draw 1    0.425  0.475  0.225  0.200  0.350  4.830 x 2.040    same    pass   pass
draw 2    0.500  0.225  0.175  0.375  0.150  4.705 x 2.040    same    pass   pass
draw 3    0.475  0.300  0.225  0.175  0.175  4.600 x 2.040    same    pass   pass
draw 4    0.175  0.200  0.150  0.300  0.425  4.105 x 2.040    same    pass   pass
draw 5    0.300  0.275  0.200  0.425  0.150  4.355 x 2.040    same    pass   pass
draw 6    0.475  0.400  0.225  0.400  0.175  4.800 x 2.010    same    pass   pass
========  =====  =====  =====  =====  =====  ===============  ======  =====  =====

Every point passed, in the cell and in the tile. A run of the script with
``-draws 40 -seed 7`` on the tree of commit 8d37e27, before its checks moved
into procedures, passed at all 42 of its points as well. These runs cover
points of the grid, not all 253,125 of them.

In the first thin cell the source of pd_r kept the pull-down's width up to
the substrate tie, whose pSD then came closer than 0.18 um to it wherever the
pull-down was narrower than its 0.30 um column, and the smallest widths
failed pSD.d. The source now widens 70 nm past the gate (commit bf4f709).

5. Sign-off results
===================

The figures of this section come from ``signoff run signoff/sram8t.toml`` on
the tree of commit 8d37e27, held to cores 3 and 4, beside those of the first
thin cell from the run of commit 807fbbf. The checks of the run are listed
below.

==========  ======  =============================================================
check       result  detail
==========  ======  =============================================================
lock        pass    limits copy and pending list agree with the locked ones
drc         pass    kit's KLayout deck, no violation in sram8t_cell or sram8t_tile
lvs         pass    8 devices and 7 ports of the cell, 32 devices and 12 ports of
                    the tile, vdd of the tile joined
pex         pass    both cells extracted, 6.016 fF of wiring in the cell, no
                    resistance extracted
rebuilt     pass    committed schematic equals the one make_schematic.tcl writes
faults      pass    weak_pulldown caught by spec:hold_snm at 198.776 mV, the four
                    DOE faults by their tests
spec        open    every bitcell row met, array_pattern pending
==========  ======  =============================================================

The binding rows of the bitcell are listed below with the worst value over
their conditions on the extracted netlist and the margin to the limit, for
this cell, for the first thin cell and for the old wide arrangement of
4.625 x 2.225 um, whose figures come from ``signoff run`` in ``.ci/run`` on a
clean clone of commit 7b1ede8.

==========================  ================  ========  =======  ========  ========
row                         limit             cell      margin   first     old
                                                                 thin      wide
==========================  ================  ========  =======  ========  ========
hold_snm                    at least 200 mV   356.99    156.99   356.99    357.0
hold_snm_mismatch           at least 200 mV   354.21    154.21   352.16    358.4
write_margin                at least 250 mV   363.59    113.59   363.59    363.6
write_margin_mismatch       at least 250 mV   349.96    99.96    348.07    333.7
write_margin_mismatch_slow  at least 250 mV   294.78    44.78    292.55    279.1
read_current                at least 15 uA    31.885    16.885   31.885    31.89
read_current_mismatch       at least 15 uA    27.286    12.286   27.523    26.53
cell_area                   at most 12 um2    7.9395    4.0605   8.557     10.2906
==========================  ================  ========  =======  ========  ========

Each row fell where it fell before: hold_snm at ff, 1.08 V, 125 C, the
mismatch rows at tt and ss, 1.08 V, at -40 C for the write margin and 125 C
for the hold margin and the read current. The mismatch rows give the mean
minus 3 sigma of 40 fixed-seed samples. The nominal rows are those of the
first thin cell, because the benches are DC and the devices are the same.
The mismatch rows moved by +1.9 to +2.2 mV and -0.24 uA, since the extracted
netlist of the new layout lists its devices in another order and so draws
other samples. The schematic figures of the mismatch rows beside the
extracted ones are in the design review, DR-41. Standby leakage, a stretch
row, is 29.449 pA.

The whole run of ``.ci/run`` on a clean clone of commit aedae99, held to two
cores, gave each bitcell row of the table above the same value and ended in
SIGNOFF OPEN, with the outline goal of section 4 as its only open item. Its
checks are listed below.

==========  ======  =============================================================
check       result  detail
==========  ======  =============================================================
lock        pass    limits copy and pending list agree with the locked ones
drc         pass    kit's KLayout deck, no violation in sram8t_cell, sram8t_tile
                    or sram8t_array
lvs         pass    8 devices and 7 ports of the cell, 32 devices and 12 ports of
                    the tile with its vdd joined, 512 devices and 42 ports of the
                    array
pex         pass    6.016, 22.53 and 345.1 fF of wiring in the cell, the tile and
                    the array, no resistance extracted
rebuilt     pass    committed schematic and pattern decks equal the ones built
spec        pass    every row met, array_pattern with 0 errors at all five
                    corners, in 669 s
goals       open    outline 7.9395 um2 against the goal of 7.0 um2, pending
faults      pass    weak_pulldown caught by spec:hold_snm at 198.776 mV,
                    swapped_read_wordlines by the pattern bench at tt, the five
                    DOE faults by their tests, in 412 s
==========  ======  =============================================================

6. Half select
==============

A cell in an unselected column of a row that is being written sees its write
wordline high with both write bitlines at VDD. The write bench starts each
sweep in that state, and a side that has already lost its value there scores a
write margin of 0 and a kept figure of 0. The project's rows below hold the cell
to it.

==========================  =====================  ======================  ========
row                         limit                  worst                   margin
==========================  =====================  ======================  ========
write_half_select           kept, at least 1       1 at every corner       met
write_half_select_mismatch  kept in every sample   1 in 160 samples        met
half_select_snm             recorded               96.9 mV, ff, 1.32 V,    96.9
                                                   125 C
half_select_snm_mismatch    recorded               89.9 mV, tt, 1.08 V,    89.9
                                                   125 C
==========================  =====================  ======================  ========

The two SNM rows are stretch rows that only record the butterfly of the 6T core
in this state. The candidate ``ratio_low`` of the sizing runs, with 0.60 um
access devices and 0.15 um pull-downs, shows the failure these rows guard
against. It loses its value at ff, 1.32 V and 125 C, and still reports a write
margin of 411.4 mV at the mismatch row's corner.

7. Leakage
==========

Standby leakage, the worse of the two stored values, is 29.45 pA at tt, 1.2 V
and 27 C against the stretch goal of 20 pA. The row is a stretch row, so it is
printed and gates nothing. The least leakage among the sizing candidates was
24.93 pA, with 0.20 um read devices and a 0.30 um pull-up, which costs read
current (19.94 uA for the mean minus 3 sigma). No candidate reached 20 pA.

8. Second simulations
=====================

Two checks in ``make test`` recompute the hold and write margins of the
schematic netlist by a second method. They run the benches hold_noise and
write_pulse of ``signoff/sram8t_second.toml``, which has no rows of its own and
so gates no sign-off.

The hold check follows the noise-source method of Seevinck, List and Lohstroh,
"Static-noise margin analysis of MOS SRAM cells". Two DC sources in series with
the inputs of the two inverters are swept together in 0.1 mV steps, with the
polarities that push the cell out of one stored value, until the cell flips.
The margin of that value is the midpoint between the last noise that holds and
the first that flips. At ff, 1.08 V and 125 C, the crossing of the worst
hold_snm, the test requires snm_q0, snm_q1 and snm to agree with the butterfly
of the hold bench within 2 mV. A second run on a copy whose pd_l is 0.15 um
wide and 1 um long checks that both methods give the smaller lobe to a stored 0.

The write check runs transient writes at ss, 1.08 V and -40 C. The cell starts
from its stored value, one write bitline falls to a set level, the write
wordline is high for 20 ns, and the value is read after the wordline falls and
the bitline returns to VDD. Each side is written with its bitline 10 mV under
the write bench's margin, where it must flip, and 10 mV over it, where it must
hold. In runs made on the working tree while the bench was written, not
committed, a bitline 10 mV under the margin flipped the q side 1.2 ns and the
qb side 1.5 ns after the wordline rose, and one 1 mV under it after 4.0 and
4.9 ns, so the 20 ns pulse leaves a factor of four.

The figures below were printed by the ``make test`` step of ``.ci/run`` on a
clean clone of commit c2b2630, on two cores. The hold figures of both methods
are listed first.

==============  ==========  ===========  ==========  ===========  ==========
netlist         figure      butterfly    noise       difference   allowed
                            (mV)         sources     (mV)         (mV)
                                         (mV)
==============  ==========  ===========  ==========  ===========  ==========
schematic       snm_q0      356.99       357.05      0.06         2
schematic       snm_q1      356.99       357.05      0.06         2
schematic       snm         356.99       357.05      0.06         2
weak pd_l       snm_q0      321.93       321.95      0.02         2
weak pd_l       snm_q1      372.42       372.45      0.03         2
weak pd_l       snm         321.93       321.95      0.02         2
==============  ==========  ===========  ==========  ===========  ==========

The write bench gave 363.59 mV on both sides. The transient writes at the
levels below ended as required.

======  ============  ============  ===========
side    write margin  bitline       outcome
        (mV)          (mV)
======  ============  ============  ===========
q       363.59        353.59        flipped
q       363.59        373.59        held
qb      363.59        353.59        flipped
qb      363.59        373.59        held
======  ============  ============  ===========

The noise-source bench finds the inverters by the instance names of the
schematic netlist and refuses any other netlist, so it does not run on the
extracted one.

9. DOE models
=============

The DOE tool's sizing study fits a polynomial model of each figure of the
cell over the 41 factors of "doe, the DOE sizing tool method", section 3, and
judges it on 100 held-out ngspice points. A model is accepted when every
held-out point lies within 10 % of the figure's spread over the hypercube
runs. The plans draw each local factor as stratified normal scores, where the
kit's own draws lie. The models from ``make doe`` on a clean clone of commit
63862a7 are listed below.

========  ====================  =========  ================  ========
figure    form                  fitted on  largest error     verdict
========  ====================  =========  ================  ========
snm_q0    quadratic, inter.     value      19.4 mV, 10.0 %   accepted
snm_q1    quadratic, inter.     value      14.7 mV, 7.8 %    accepted
wm_q      quadratic, inter.     value      29.6 mV, 7.7 %    accepted
wm_qb     linear, inter.        value      36.3 mV, 8.5 %    accepted
iread     quadratic, inter.     logarithm  5.33 uA, 5.5 %    accepted
ileak     linear, inter.        logarithm  1432 pA, 25.3 %   rejected
========  ====================  =========  ================  ========

The smaller of the two SNM lobe models misses the smaller simulated lobe by
19.4 mV, 11.2 % of its spread, so the figure snm is rejected over the whole
width box, though each lobe alone is accepted.

The same run's design-point study holds the five widths at the values of
section 3 and varies supply, temperature, process and the 32 local factors.
Its fit also holds the 20 vertices of the five corners, two supplies and two
temperatures, and its held-out set the same vertices with one local draw
each and every kept local factor at 3 sigma at each analysis point. Its
models are listed below, with the largest error over every held-out group.

========  ====================  =========  ================  ========
figure    form                  fitted on  largest error     verdict
========  ====================  =========  ================  ========
snm_q0    quadratic, inter.     value      13.4 mV, 6.5 %    accepted
snm_q1    quadratic, inter.     value      12.9 mV, 6.4 %    accepted
wm_q      quadratic, inter.     value      24.8 mV, 6.3 %    accepted
wm_qb     quadratic, inter.     value      23.4 mV, 6.3 %    accepted
iread     quadratic, inter.     logarithm  1.41 uA, 2.2 %    accepted
ileak     linear, inter.        logarithm  4024 pA, 46.6 %   rejected
========  ====================  =========  ================  ========

At the cell's own sizes every model but the leakage is accepted, on the
held-out hypercube, the drawn vertices and the tail points alike. The
rejected leakage models and the sizing study's figure snm stand in
``signoff/pending`` with these figures. The ranking of the factors at the six
analysis points and its ngspice check are in the method note, section 21.
The cell's own rows are judged by ``signoff`` on its simulations and do not
depend on the models.

The design-point models agree with the kit's 40-run Monte Carlo at all six
analysis points, on both mean and sigma at the family level of twelve
comparisons, in the same run and in ``make compare`` on the run tables it
committed. The comparisons are listed below, in mV and uA.

=========  =========  ========  =========  ==========  ===========  ===========
figure     point      kit mean  kit sigma  model mean  model sigma  verdict
=========  =========  ========  =========  ==========  ===========  ===========
snm        hold_cold  451.9     7.191      452.8       8.056        agrees
snm        hold_hot   379.6     8.198      380.3       9.668        agrees
wm         write_tt   406.6     24.85      407.4       22.03        agrees
wm         write_ss   351.7     24.78      357.7       21.75        agrees
wm         write_sf   361.7     24.67      364.4       22.00        agrees
iread      read_ss    31.83     1.526      31.75       1.537        agrees
=========  =========  ========  =========  ==========  ===========  ===========

From the same kit runs, the lower bound on all 64 cells of the array meeting
the mismatch row, under a normal distribution with the mean and sigma at
their pessimistic family-level ends, is 0.998 for the write margin at tt,
0.665 at ss and 0.841 at sf, and 1.000 to six places for the hold SNM and the
read current. The row itself judges the mean minus 3 sigma of 40 samples and
is met, so these bounds do not change the sign-off, but they show that the
slow write corner holds the array's yield. The method note, section 22,
gives the paired reference and the plots.

The same run searched the worst case of each figure at each corner, over the
supply and temperature box and local offsets within a sphere of 3 sigma, and
simulated each worst set. The least simulated worst case of each figure is
listed below.

===========  ======  ==================  ==========  ==========  =========
figure       corner  conditions          simulated   predicted   limit
===========  ======  ==================  ==========  ==========  =========
hold SNM     ff      1.08 V, 125 C       317.2 mV    305.4 mV    200 mV
write        ss      1.08 V, -40 C       288.6 mV    295.1 mV    250 mV
read         ss      1.08 V, 125 C       27.50 uA    27.42 uA    15 uA
===========  ======  ==================  ==========  ==========  =========

Every worst set of every corner meets its row, and every prediction lies
within its model's largest held-out error of its simulation. The method
note, section 23, gives every corner.

10. Planted fault
=================

The fault weak_pulldown draws pd_l 0.15 um wide and 40 um long in both the
schematic and the layout generator of a copy. It is the weakest variant of the
sweep in the design review that breaks the hold_snm row. In the thin cell the
pull-down's gate runs along the left active column, so the generator draws the
40 um device as a column 40 um tall and the copy's cell grows to 3.95 x 41.91
um; the real cell is not changed. There the left column's q contact sits far
above the pull-up's drain, and the q route runs up the pull-up's column to
meet it. The run of section 5 caught the fault at 198.776 mV at ff, 1.08 V and
125 C, 1.2 mV under the limit, as the runs of the first thin cell and the old
arrangement did. A single 0.15 x 35 um device still meets the row, at
203.8 mV in the sweep.

The fault flip_coefficient_sign negates one fitted coefficient in the DOE
tool's fit code of a copy, and the run's faults check saw the fit tests fail
with ``FAILED: fit_linear_numpy``. Three faults were added
later, one for each analysis of the DOE tool. swapped_effect_sense takes
every effect of the sensitivity ranking from +1 down to -1,
swapped_chi_square_tails swaps the two chi-square quantiles of the Monte
Carlo comparison's sigma interval, and no_hard_case skips the hard case of
the worst-case search's trust-region subproblem. The faults check of
``.ci/run`` on a clean clone of commit 9f8a7a3 saw ``FAILED:
rank_known_centre``, ``FAILED: family_sigma_bounds`` and ``FAILED:
trust_region_product`` and passed all five faults.

11. Array
=========

sram8t_array is 8 rows by 8 columns of sram8t_cell with no periphery. Each
row shares its write and read wordlines and each column its three bitlines.
``make layout`` builds it with ``cells/sram8t_array/layout.tcl``, which places
the 64 cells through the block script of the cell, and its LVS netlist of 64
instances, ``Xcell_ROW_COLUMN``, is typed out by
``cells/sram8t_array/netlist.tcl`` through the block netlist script of the
cell. Sections 11.2 and 11.3 give each figure after extraction beside the
earlier one from the schematic netlist, which has the cell's schematic in each
of the 64 instances and no wiring parasitics.

The ports are listed below in the order of the netlist's subcircuit. Each
wordline is labelled on its row's Metal3 track in column 0, and each bitline
on its Metal2 line in row 0.

==========  =========  ======================  ================================
port        direction  layout                  function
==========  =========  ======================  ================================
wwl[0..7]   input      Metal3, full width      write wordline of rows 0 to 7
rwl[0..7]   input      Metal3, full width      read wordline of rows 0 to 7
wbl[0..7]   inout      Metal2, full height     write bitline of columns 0 to
                                               7, true side
wblb[0..7]  inout      Metal2, full height     write bitline of columns 0 to
                                               7, complement side
rbl[0..7]   inout      Metal2, full height     read bitline of columns 0 to 7,
                                               precharged to VDD
vdd         inout      Metal3, strap below     supply
                       row 0
vss         inout      Metal2, full height     ground, labelled in column 0
==========  =========  ======================  ================================

The cells are placed as ``bitcell::placements`` gives them. Rows are mirrored
about the horizontal axis and share the contact bands at their edges, and
columns are mirrored about the vertical axis and abut at the drawn edge. The
array is 31.60 um by 14.48 um, 457.57 um2 in the run of section 5, of which
the strap takes the lowest 0.50 um.

Each column's vdd line is a piece of its own in the cell, so the array joins
the eight lines itself. A Metal3 strap 0.29 um wide runs below row 0, and each
vdd line reaches it through a Metal2 stub and a Via2 whose pad keeps a Metal2
space below the ends of the other lines. The array then has one vdd net, a
macro feeds it at one port, and LVS of the array checks the join, where the
tile leaves its pieces to the level above as joined. The strap lies outside
the cells and takes the position of each vdd line from the generator's labels,
so it follows whatever outline the generator draws, and the script stops
when a vdd line does not reach the bottom edge on Metal2. vss needs no strap,
because each cell's Metal3 vss track runs its full width along the top band,
so the tracks of a row meet and join the columns' vss lines.

The array was also built at the smallest and largest widths of the sizing
study's box, as the cell was in section 4, and checked by ``signoff run
signoff/sram8t.toml --only drawn`` on copies of commit cdd3206 whose
``sizes.tcl`` held those widths. At the largest the array grew to 632.83 um2
and passed DRC and LVS, with the strap on the moved vdd lines. At the
smallest LVS passed, and DRC found the cell's pSD.d miss of section 4 once in
each of the 64 cells and nothing else. That miss of the cell is mended since
(section 4), and the array was not built again at those widths.

The picture below is drawn by ``klayout -zz -r doc/layout_pictures.py`` from
the GDS that ``make layout`` writes, without labels. The strap is the line
along the bottom edge.

.. image:: sram8t_array.png

11.1 Pattern bench
------------------

The bench ``benches/pattern.sp`` drives the array as a macro would. A
two-stage buffer drives each of the 16 wordlines from its row enable, a write
driver drives both write bitlines of a column from its data input, and each
read bitline has a precharge device and a sense inverter. One inverter drives
the gates of the eight precharge devices. Ideal sources feed only the supply,
the row enables, the data inputs, the precharge input and a strobe that drives
nothing and marks when the outputs are read. The bench holds 650 devices, 512
of them in the array. The periphery's devices are listed below, all 0.13 um
long.

==================  ============  ======  ===========================================
block               type          W (um)  role
==================  ============  ======  ===========================================
row driver          sg13_lv_nmos  0.30    first inverter of the buffer
                    sg13_lv_pmos  0.60
                    sg13_lv_nmos  1.00    wordline driver
                    sg13_lv_pmos  2.00
write driver        sg13_lv_nmos  0.30    inverter of the data input
                    sg13_lv_pmos  0.60
                    sg13_lv_nmos  1.00    wbl driver, from the inverted data
                    sg13_lv_pmos  1.00
                    sg13_lv_nmos  1.00    wblb driver, from the data input
                    sg13_lv_pmos  1.00
read column         sg13_lv_pmos  0.60    precharge of rbl to VDD
                    sg13_lv_nmos  0.30    sense inverter, rbl in
                    sg13_lv_pmos  0.60
precharge driver    sg13_lv_nmos  1.00    inverter to the eight precharge gates
                    sg13_lv_pmos  2.00
==================  ============  ======  ===========================================

The stored bit is q, and the read driver conducts when q is 0, so a read of 0
discharges the read bitline and raises the sense output. Every cycle is 2 ns
and the first starts at 1 ns. Each pattern is written row by row from row 0
to row 7 and then read back in the same order, 16 cycles in all. The events
within a cycle are listed below in ns from its start. Every input ramps over
0.05 ns.

============  ===========================================================
cycle         events
============  ===========================================================
write         data inputs change at 0, row enable rises at 0.25 and falls
              at 1.5
read          precharge off at 0.2, row enable rises at 0.3, strobe rises
              at 1.3, row enable falls at 1.5, precharge on at 1.6
============  ===========================================================

The short form that ``signoff`` runs writes and reads a diagonal of ones on a
background of zeros, its inverse, and the diagonal again. Every cell is
written both ways, and each one of the diagonal is read beside seven cells
whose read stacks conduct on its read bitline. It runs for 97 ns and reads
192 bits. The full form ``benches/pattern_full.sp`` runs all zeros, all ones,
a checkerboard, its inverse and the diagonal, for 161 ns and 320 bits. Both
decks are typed out by ``benches/pattern_deck.tcl``, and ``signoff`` compares
the committed decks with its output.

The deck writes its waveforms with ngspice's wrdata, and
``benches/pattern.tcl`` judges them. Each write stores the data inputs as
they are when its row enable falls through half the supply. At each strobe
crossing half the supply, exactly one row enable must be high, and each bit
of that row is an error when its sense output is not within 10 % of the rail
of the written value, was above 10 % of VDD when the row enable rose, or rose
before the wordline, or when the wordline did not rise. The read time of a
bit that reads 0 runs from the read wordline crossing half the supply to the
sense output crossing it, both rising, and tread is the greatest over the
run. A table that is missing, garbled, or holds fewer strobes than the deck
planned stops the script with a message, and no figure is printed.

11.2 Results
------------

The short form gave the figures below at each corner on the extracted array,
in the spec check of the run of section 5 on a clean clone of commit aedae99,
held to two cores. The full form gave the figures of the last two columns on
the extracted array of the same commit, from ``signoff sim
signoff/sram8t_second.toml pattern_full``, outside CI, in 383 s for all five
corners on six cores. The netlist is Magic's extraction with the wiring
capacitance, 345.1 fF over the array, and no wiring resistance.

======  ======  =====  ======  =========  ======  ==========
corner  VDD     temp   errors  tread      full    full
        (V)     (C)            (ns)       errors  tread (ns)
======  ======  =====  ======  =========  ======  ==========
tt      1.20    27     0       0.1888     0       0.1890
ss      1.08    125    0       0.3281     0       0.3283
ff      1.32    -40    0       0.1197     0       0.1199
sf      1.08    -40    0       0.2709     0       0.2710
fs      1.32    125    0       0.1621     0       0.1623
======  ======  =====  ======  =========  ======  ==========

The array of commit cdd3206, drawn from the cell before its last three outline
attempts, gave 0 errors at every corner too, with tread 1.5 to 1.8 % longer,
0.1917, 0.3335, 0.1217, 0.2758 and 0.1647 ns, in a whole ``signoff run`` on
its tree.

The earlier figures of the schematic array, which are schematic-level, are
listed below. They come from ``signoff sim signoff/sram8t.toml pattern
--schematic --corner C`` at commit dacc402, each corner run alone on two cores
held with ``taskset``, and from ``signoff sim signoff/sram8t_second.toml
pattern_full --schematic`` at the same commit.

======  ======  =========  ========  ======  ==========
corner  errors  tread      run time  full    full
                (ns)       (s)       errors  tread (ns)
======  ======  =========  ========  ======  ==========
tt      0       0.0909     170       0       0.0914
ss      0       0.1562     194       0       0.1570
ff      0       0.0582     175       0       0.0585
sf      0       0.1305     164       0       0.1310
fs      0       0.0769     171       0       0.0773
======  ======  =========  ========  ======  ==========

Extraction about doubles the read time. The extracted netlist gives the lines
their wiring, 6.9 fF on rbl[0] and 9.7 fF on rwl[3], and each device its
drawn drain and source areas, which the schematic netlist does not give. In
the waveform table of the array of commit cdd3206 at ss, the read wordline
crosses half the supply at most 0.475 ns into a read,
against 0.45 ns on the schematic, so the strobe at 1.325 ns comes 0.52 ns
after the slowest read, where it came 0.72 ns after on the schematic. The
read bitlines have no keeper, so a bitline that reads a 1 floats from the end
of precharge to the strobe. In the diagonal the seven other cells of its
column hold 0 and have their read drivers on, and each such read still kept
its sense output within 10 % of ground at the strobe at every corner. The
cycle time and the strobe were therefore left as they are.

The row runs on the extraction without wiring resistance, which is
``signoff``'s default. An extraction with it (``parasitics = "rc"``) of the
layout of commit d2b8932 gave 1,920 resistors and 7,508 capacitors, and the
short form at ss on it had not finished after the 30 minutes that ``signoff``
allows a run, so it cannot serve in CI. The resistors of that extraction on
the net rbl[0] add up to 248 Ohm, those on wbl[0] to 248 Ohm and those on
rwl[3] to 452 Ohm, each more than the line's resistance from end to end. With
6.9 fF on rbl[0] and 9.7 fF on rwl[3] they give time constants of 1.7 and
4.4 ps, small beside the read time and the 0.52 ns left at the strobe. On a
write bitline, 248 Ohm is small beside the on resistance of a 0.15 um access
device, so the bitline resistance of eight rows does not weaken the write.

In the signoff step of the CI run of section 13 the short form took 213, 213,
196, 202 and 195 s at tt, ss, ff, sf and fs, each from the writing of its deck
to the end of its post script, two corners at a time on two cores, and the
spec check took 669 s in all. The faults check took 412 s, the pattern bench
at tt on the clean and the patched copy among them. The whole CI run took
1568 s, 26.1 minutes, within the 60 minutes of "Design-of-Experiments Sizing
Flow and Dual-Port 8T Bitcell on SG13G2", section 9, so the cycle time and
the simulation step were left as they are.

The read time was compared with a second simulation. The deck
``benches/read_time.sp`` holds one column of eight cells with the same
periphery, starts with q = 0 in row 0 and q = 1 in the others, and reads row
0 with ngspice's own measure between the same two crossings. Its figures from
``signoff sim signoff/sram8t_second.toml read_time --schematic`` at commit
dacc402, and from the same command without ``--schematic`` on the tree of
commit aedae99, which takes the cell extracted alone, are listed below beside
tread. The difference is that of tread from the column's figure.

======  ==========  ==========  ==========  ==========  ==========  ==========
corner  schematic   schematic   difference  extracted   extracted   difference
        tread (ns)  column                  tread (ns)  column
                    (ns)                                (ns)
======  ==========  ==========  ==========  ==========  ==========  ==========
tt      0.0909      0.0875      3.9 %       0.1888      0.1886      0.1 %
ss      0.1562      0.1515      3.1 %       0.3281      0.3307      -0.8 %
ff      0.0582      0.0560      4.0 %       0.1197      0.1202      -0.4 %
sf      0.1305      0.1270      2.8 %       0.2709      0.2754      -1.6 %
fs      0.0769      0.0741      3.8 %       0.1621      0.1625      -0.3 %
======  ==========  ==========  ==========  ==========  ==========  ==========

The column deck reads a 0 beside seven stacks that do not conduct, as in the
inverse diagonal. In the short form's waveform table of the schematic array at
ss, the reads of that pattern took 0.1514 to 0.1515 ns, the same case as the
column deck, and the slowest reads, of 0.1562 ns, were the zeros of the
diagonal beside six conducting stacks. On the extracted array of commit
cdd3206 at ss the reads
of the inverse diagonal took 0.3236 to 0.3272 ns and those of the diagonal
0.3250 to 0.3335 ns. The extracted column is the slower one, since a cell
extracted alone carries a read bitline drain of 0.250 um2, while in the array,
where mirrored rows overlap in their shared band, each carries 0.205 um2.

11.3 Planted fault
------------------

The patch ``tests/faults/swapped_read_wordlines.patch`` exchanges the read
wordlines of rows 3 and 4 in the array's layout script and in its netlist
script of a copy, so that the port rwl[3] reads the cells of row 4 and the
other way round. LVS passes such a copy, since both views carry the
exchange. ``signoff run signoff/sram8t.toml --only lvs,drc`` on a copy of
commit d2b8932 with the patch applied matched 512 devices and 42 ports and
found no DRC violation, while the same copy with the exchange in the layout
script alone failed LVS on the wiring of the read devices of row 3.

The fault's entry in ``signoff/sram8t.toml`` remakes the copy with ``make
netlist layout`` and runs ``signoff sim signoff/sram8t.toml pattern --corner
tt``, which extracts the copy's array and runs the short form at tt on it. In
the faults check of the run of section 11.2 the clean copy printed ``row
array_pattern, met: 0 bits (at most 0) at tt``, and the patched copy counted
12 errors, ended with exit status 1 and printed ``row array_pattern, missed:
12 bits (at most 0) at tt``, so the fault was caught. The same command on the
patched copy of commit d2b8932 listed the 12 bits, those of columns 3 and 4 in
each read of rows 3 and 4 of the three patterns. The same run
caught weak_pulldown by spec:hold_snm at 198.776 mV, as in section 10.

12. Open items
==============

The items below are open and stand in ``signoff/pending``.

- The outline goal of 7.0 um2 of the thin-cell work, missed at 7.9395 um2
  after three attempts (section 4). It is a [[goal]] of
  ``signoff/sram8t.toml``, while the cell_area row of the specification, at
  most 12 um2, is met.
- A pick of the DOE tool's sizing step, which is built and takes no
  candidate on the present models (section 3).
- Accepted models of the SNM figure and the leakage in the sizing study, and
  of the leakage at the design point (section 9).
- The CACE datasheet, the project's own rule scripts, the crossing runs and
  the two-read-port cell of the next release.

13. CI time
===========

The steps of the CI run took the times below on two cores.

===============================  ========
step                             time (s)
===============================  ========
install                          1
build netlist and layout         1
tests                            156
doe comparison                   328
signoff                          1082
total                            1568
===============================  ========

The run was ``.ci/run`` on a clean clone of commit aedae99 with an empty HOME,
held to two cores with ``taskset`` while other jobs used the machine's other
cores. The install step found every package present and installed nothing.
The tests step passed 668 cases, and the one that failed is the listed
miss. The DOE comparison ended in ANALYSIS OPEN. signoff ended in SIGNOFF
OPEN, with 669 s in the spec check and 412 s in the faults check, and its
only open item, the outline goal, stands in the pending list printed after
it beside the project's own rows.
