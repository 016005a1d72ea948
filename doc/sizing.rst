Sizing
======

``craftdrive size requests/scpa_unit.tcl`` (``make size``) writes
``sizing/scpa_unit.tcl``, the record that the netlist, the benches and the
layout read. It runs in three steps: operating-point sweeps, a first cut
computed from them, and a bounded refinement on the schematic netlist. Its
inputs are the request, the locked limits and the committed margins file
``sizing/scpa_unit.margins``, so that a clean checkout rewrites the record
byte for byte. ``make size`` is not part of CI. CI builds the first cut alone
(``make first-cut``) beside the committed record.

Operating-point sweeps
----------------------

``craftdrive::oppoint`` writes one deck per corner of the request and runs
them in parallel, one thread and one folder a run, with a progress line per
run. Each device sits at the biases it sees in the cell, at a width of 10 um
in the fingers the cell uses, and every figure is given per um. A figure that
the reader cannot parse, a missing device class and a missing corner each
fail the command.

.. list-table::
   :header-rows: 1
   :widths: 18 10 52

   * - Figure
     - Unit
     - Device and bias
   * - n5_id_fall2, n5_id_fall1
     - uA/um
     - MN1 at full gate drive, mean drain current while the plate falls from
       90 to 10 % of VDD2 (of VDD)
   * - p5_id_rise2
     - uA/um
     - MP1, mean current while the plate rises from 10 to 90 % of VDD2
   * - pair_id_rise1
     - uA/um
     - MN3 and MP3 in series at equal widths, MN3's gate at VDD2 and MP3's at
       VSS with its well at VDD, plate from 10 to 90 % of VDD
   * - p5_id_low
     - uA/um
     - MP3 alone with the 1.65 V gate swing
   * - n5_id_drive, p5_id_drive, n18_id_drive, p18_id_drive
     - uA/um
     - driver and logic devices at full gate drive, output from its rail to
       half swing
   * - n5_qg, p5_qg, p5_qg_low
     - fC/um
     - gate charge of a switching device with its drain swinging the other
       way (Miller charge included), MP3 at the 1.65 V swing
   * - n5_qg_static, p5_qg_static, n18_qg, p18_qg
     - fC/um
     - gate charge with the drain held
   * - n5_cj, p5_cj
     - fF/um
     - drain capacitance of an off device over a VDD2 swing, finger-based
       junctions
   * - mim_load
     - fF
     - the load capacitor of the request at the corner

Run: ``craftdrive size requests/scpa_unit.tcl`` (the sweep folders
``build/size/oppoint``) on the tree of this page's commit; one deck takes
under 1 s at one thread.

=============  =====  =======  =======  =======
Figure         Unit   tt       ss       ff
=============  =====  =======  =======  =======
n5_id_fall2    uA/um  297.8    229.8    354.3
n5_id_fall1    uA/um  238.2    176.8    292.7
p5_id_rise2    uA/um  125.1    100.7    153.3
pair_id_rise1  uA/um  14.06    12.48    16.65
p5_id_low      uA/um  19.36    18.00    22.19
n5_id_drive    uA/um  332.4    261.0    391.8
p5_id_drive    uA/um  150.5    121.5    216.0
n18_id_drive   uA/um  388.5    300.2    476.6
p18_id_drive   uA/um  132.3    128.8    134.9
n5_qg          fC/um  6.24     6.13     6.38
p5_qg          fC/um  5.11     5.10     5.16
p5_qg_low      fC/um  2.16     2.20     2.16
n5_cj          fF/um  0.406    0.415    0.399
p5_cj          fF/um  0.395    0.401    0.389
mim_load       fF     99.5     113.9    86.1
=============  =====  =======  =======  =======

The series pair carries only 12.5 uA/um at ss against 100.7 uA/um for MP1,
which is why MP3 is drawn three to four times as wide as MP1. The pfet_01v8
drive hardly moves between corners in these sweeps (129 to 135 uA/um); it
enters only the spread of the non-overlap delay, where the g5v0d10v5 family
spreads more and is taken.

First cut
---------

The first cut (``craftdrive::firstcut``) sizes the switch from the ss table,
where every device is slowest. Each edge is taken as

    t = C_plate x 0.8 x V / (I x W)

with the mean current per um of the device's own figure, V the mode's supply,
and a plate of the corner's load (mim_load plus the request's 8 fF), the drain
capacitance of MN1, MP1 and MP3 (n5_cj, p5_cj) and the plate's wiring per um
of switch width on the plate in the named sign-off run. The three widths are
solved together by fixed-point iteration, because each one adds to the plate
that the others drive. Each device is sized for its own target: 0.85 of the
200 ps limit over the largest extraction margin of its rows at ss (MN1 from
fall_vdd and fall_vdd2, MP1 from rise_vdd2, MP3 from rise_vdd). MN3 follows
MP3 (review row R6-5).

The chains of the MN1 and MP1 gates are drawn with three stages (select gate,
middle and last inverter). Their load is the gate's charge at ss over VDD2
(n5_qg, p5_qg, Miller charge included) plus the gate net's wiring, their input
6 fF, and the taper is (load / input)^(1/3). The record gives each chain's
taper and delay in its ``chains`` section, and the ``timing`` section gives
the non-overlap delay (30 ps at ff, spread to the other corners by the stage
delay of the family that spreads most) and the MODE offset (the VDD-mode less
the VDD2-mode half-swing rise delay of the switch alone). These two are
targets with their reasons. No element of the drawn cell takes them as a
value: the refinement meets the gap and skew rows through the sizes below.

Every value of the switch, the chains and the timing carries a ``why`` with
the numbers it came from.

Refinement
----------

The refinement moves eleven knobs from the first cut:

=========  ============================================================
Knob       Scales
=========  ============================================================
MN1        MN1's width (um)
MP1        MP1's width (um)
MP3        MP3's width (um), MN3 with it
down_on    the devices that raise MN1's gate (select PMOS, middle NMOS,
           last PMOS)
down_off   the devices that lower it
up_on      the devices that lower MP1's gate (select NMOS, middle PMOS,
           last NMOS)
up_off     the devices that raise it
vdd_on     the devices that lower MP3's gate (y_select NMOS, y_last
           PMOS, gp3_down)
vdd_off    the devices that raise it (the Z chain and gp3_up)
order      the four gates of the non-overlap loop
mode       the MODE path from the second latch to the select gates and
           the well switch
=========  ============================================================

Every candidate is written as a record and run through the switching bench
on its schematic netlist, with a wiring capacitor on every signal net from the
named sign-off run (``doc/plan_changes.rst``). The plate's wiring is scaled
per um of switch width on the plate, and every other net's by the
candidate's total device width over the named run's, because the drawn cell
grows in length with its devices and its routing tracks with it. Its figures are turned into
predicted extracted figures with the margins file: a ratio per row for the
edges and energy, and a ratio per edge delay for the gaps and skews. The
search is a steepest-descent pattern search with multiplicative steps (1.2 for
widths, 1.4 for scales), halved twice when no neighbour improves, and stops at
600 runs at most. Each pass runs every neighbour at ss, then the three that
rank best there and a design that combines every improving move at tt and ff,
and moves on the three corners' figures together. The runs of a batch go in
parallel, one thread and one folder a run. Every run is listed in
``sizing/scpa_unit.runs`` with its knobs, its predicted figures and its
verdict.

Margins
-------

``craftdrive margins SIGNOFF_DIR -record RECORD -run NAME`` writes
``sizing/scpa_unit.margins`` from a sign-off folder: the extracted figures
(``spec/values.csv``), the switching runs' logs and the extracted netlist of
the unit cell. It runs the switching bench on the record's schematic netlist,
wired, at every corner, and writes the ratios, the wiring of every net, the
switch width on the plate and the cell's total device width. The record
passed must be the one the sign-off run was made of.

Tests
-----

``tests/oppoint.test`` reads a committed sweep log with known values, fails a
garbled line, a missing device class and a missing corner, and compares the
sweep's nfet_g5v0d10v5 current at half VDD2 with a hand-written deck (within
1 %). ``tests/firstcut.test`` compares MP1 at tt with a plate and width worked
by hand from the same table (within 10 %), and the taper and stage count of
one chain with a hand calculation. ``tests/refine.test`` has the least energy
among designs that meet picked with unequal energies in both orders, a
candidate 0.01 ps past a limit rejected, gaps and skews formed from scaled
edge delays, and the error that names each missed row. ``tests/margins.test``
sums the wiring of a small extracted netlist worked by hand.
``tests/size.test`` runs the whole command on a three-run budget.

The present record
------------------

Run: ``make size`` on a clean clone of commit 9296aea (the margins of the
``signoff run`` of commit 01c7766's design). The first cut takes MN1, MP1 and
MP3 at 31.5, 64.2 and 256.1 um for edge targets of 121.7, 136.2 and 137.8 ps
at ss on a plate of 333.5 fF (the ``why`` of each width in
``sizing/scpa_unit.tcl``). The refinement ran 385 schematic runs and found no
design that meets every row in its prediction, so ``make size`` wrote the best
one and failed naming the rows it misses. Its knobs:

=========  ======  =========  ======
Knob       Value   Knob       Value
=========  ======  =========  ======
MN1        26.23   up_off     0.71
MP1        53.48   vdd_on     1.40
MP3        256.06  vdd_off    0.71
down_on    0.77    order      1.19
down_off   0.71    mode       1.81
up_on      1.00
=========  ======  =========  ======

Predicted against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Predicted: the record's ``predicted`` block (schematic run times the margin).
Extracted: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` on a clean
clone of commit 9296aea, whose netlists and benches equal those of this
record. Times in ps, energy in pJ.

================  ==========  ==========  ==========  ======
Row               tt          ss          ff          Limit
================  ==========  ==========  ==========  ======
rise_vdd          175 / 198   216 / 237   147 / 172   200
fall_vdd          158 / 167   203 / 215   125 / 142   200
rise_vdd2         212 / 212   270 / 269   171 / 171   200
fall_vdd2         192 / 193   249 / 250   161 / 161   200
skew_rise         41 / 134    36 / 135    22 / 107    40
skew_fall         12 / 28     17 / 37     7 / 23      40
gap, least        62 / 5      57 / -24    33 / 7      30
gap, greatest     175 / 239   259 / 286   159 / 180   120
energy_vdd2       18.1 / 17.4 22.4 / 21.0 18.0 / 16.8
================  ==========  ==========  ==========  ======

(predicted / extracted.) The VDD2-mode edges come within 1 % of the
extraction, the energy 4 to 7 % above it, and the VDD-mode edges 5 to 15 %
below it. The skew of the rising
edge and the VDD-mode gaps do not: the extracted VDD-mode rise is 85 to 100
ps later than predicted, which puts skew_rise at 107 to 135 ps, and the
VDD-mode falling gaps at 7 ps or below. The margins carry the timing of
the named run's design, whose MP3 was 170 um against 256 um here, and the
wiring of the MP3 gate net (GP3) does not grow with MP3 in the model, where in
the drawn cell it went from 66 to 131 fF between two such designs. A
sign-off of this record gives the margins of the next ``make size``.

Passes of the margins
~~~~~~~~~~~~~~~~~~~~~

Each pass drew the record of a refinement, extracted it with ``signoff sim``
(switching bench, tt, ss and ff) and gave the margins of the next. The
present margins file is the first pass's again (the ``signoff run`` of commit
01c7766), because the later ones made the first cut grow with the wiring of
their own, larger layouts (the third gave a first cut with MP3 at 497 um
whose run did not switch in its window at ss).

==========================  ========  =========  =========  ==========  =========  ========
Extracted at ss             rise_vdd  rise_vdd2  fall_vdd2  skew_rise   gap        energy
                                                            (worst)                _vdd2
==========================  ========  =========  =========  ==========  =========  ========
commit 01c7766 (first cut)  262       255        255        82 (ff)     151..550   16.6
commit 2490866              253       303        219        88 (tt)     -9..231    25.5
commit a6bc47b              256       253        257        257 (ff)    28..363    28.7
commit 9296aea (present)    237       269        250        135 (ss)    -24..286   21.0
==========================  ========  =========  =========  ==========  =========  ========

(ps and pJ; runs: the ``signoff run`` of commit 01c7766's design and of
commit 9296aea, and ``signoff sim`` of the switching bench at the other two
commits, folders not kept.) Commit 2490866 still had buffered shifter inputs (dropped after review
rows R7-1 to R7-3). No pass meets the edge, skew or gap rows at ss. The
present record is better than the first cut on rise_vdd, fall_vdd2 and the
greatest gap, and worse on rise_vdd2, skew_rise, the least gap and energy.

PLATE wiring
~~~~~~~~~~~~

Summed from the extracted unit cell with ``craftdrive::margins::wiring`` and
split by the net at the other end with ``craftdrive::margins::couplings``:

========================  ===========  ==========================  ==============
Design                    PLATE wiring Switch width on the plate   Largest shares
========================  ===========  ==========================  ==============
commit 01c7766            47.4 fF      237.9 um                    X 18.6, GP3 8.6, VDD2 6.7
commit 9296aea (present)  63.4 fF      335.8 um                    X 27.9, GP3 12.9, VDD2 7.2
========================  ===========  ==========================  ==============

The aim of 12 fF is not reached, and the switch layout was not changed. About
0.19 fF per um of switch width comes with the devices on the plate in both
designs, and most of it sits inside MP3: its drain columns run beside its
source columns (node X) and its gate fingers along the whole finger width.
Less PLATE wiring needs a narrower MP3, which the weak series pair (12.5
uA/um at ss) does not allow at these edges. The cell's area is the sign-off's
stretch row unit_area.

Run time
~~~~~~~~

``make size`` on a clean clone of commit 9296aea, on six cores
(``taskset -c 2-7``, while a sign-off ran on two others): 514 s wall for the
three sweep decks and 385 switching runs on the schematic, ending with the
error that names the rows the best design misses (exit status 2 from
``make``). It wrote the run log byte for byte and the record with one
difference, the name of the run log on its second line, which the committed
record had from a run written under another name and now has as
``make size`` writes it. One schematic switching run takes 4 to 6 s at one
thread, and a pass of about 30 runs about 25 s.
