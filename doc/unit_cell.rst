The unit cell
=============

``scpa_unit`` is the whole cell of the plan: the two EN/MODE latches, the
decoder and non-overlap generator on 1.8 V devices at DVDD, four level
shifters, the tapered g5v0d10v5 chains and ``scpa_switch`` as a subcell. Its
drive path as built, and where it departs from the plan, is in
``doc/plan_changes.rst``; its layout is in ``doc/cells.rst``. The figures
on this page are those of the analytic first cut that the cell was first
drawn with (commit ff048ce). The widths now come from the sweeps, first cut
and refinement of ``craftdrive size``, and the figures of the present record,
predicted and extracted, are in ``doc/sizing.rst``.

Benches
-------

``benches/switching_unit.sp`` (``craftdrive benches``) loads the cell with the
extracted ``scpa_cap_100f`` cell and 8 fF, top plate at VSS, at a 400 MHz
carrier with ideal 50 ps edges on CLK, EN and MODE and CLK at a 50 % duty
cycle; "Mode change and code loading" below gives other duty cycles and a
buffered CLK. The ten cycles are idle,
idle with EN rising 0.4 ns into the high phase of cycle 1, two VDD-mode
cycles, three VDD2-mode cycles (MODE rises 0.4 ns into cycle 3), two VDD-mode
cycles (MODE falls 0.4 ns into cycle 6) and an idle cycle (EN falls 0.4 ns
into cycle 8). A code applied in a high phase passes the second latch in the
low phase after it, so each code takes effect in the next cycle. Every
threshold is a fraction of a supply level measured in the run.

* rise and fall: 10-90 % of the mode's supply in every switching cycle
  (``rise_vdd_7`` is cycle 7's), and ``rise_vdd``, ``fall_vdd``,
  ``rise_vdd2`` and ``fall_vdd2`` as the slowest cycle of each mode;
* delays from CLK at VDD/2 to the plate at half its supply in every
  switching cycle, and skew_rise and skew_fall as the largest difference
  between any VDD-mode cycle and any VDD2-mode cycle. ``delay_rise_vdd`` and
  the other three figures without a cycle are those of cycles 3 and 6, for
  the sizing's margins;
* gap: at both edges of each of the seven switching cycles, from GN1 to GP1
  in VDD2 mode and from GN1 to GP3 in VDD mode, each at half its swing;
* code_load: the number of cycles 1 to 9 whose plate misses its code. The
  highest plate level from the middle of the cycle's high phase to a quarter
  period into the next must stay under half of VDD in an idle cycle, lie
  from 90 % of VDD to halfway between VDD and VDD2 in a VDD-mode cycle, and
  reach 90 % of VDD2 in a VDD2-mode cycle. With 1.0 to 2.2 ns from CLK to
  the plate, that window holds the cycle's whole pulse and no other;
* energy_vdd2 over cycle 5 and energy_vdd over cycle 2, from one CLK rising
  edge to the next, from VDD, DVDD and VDD2 together;
* backflow: the positive part of the current into VDD, integrated from the
  plate's fall at the end of the last VDD-mode pulse before VDD2 mode to the
  plate's rise at the first VDD-mode pulse after it, in windows split at the
  CLK rising edges (both mode changes and each VDD2-mode cycle).

Each edge window opens 0.3 ns after a CLK edge and spans a whole period, so
an edge that comes 0.3 to 2.8 ns after CLK is measured. The row
unit_code_load holds code_load to 0 at the three corners, and
unit_code_load_slow on a slow wafer at -40 and 27 C, where the 1.8 V latches
are slowest.

Switching figures after extraction
----------------------------------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` at commit
ff048ce, ending SIGNOFF OPEN after 25 min 58 s while the timing sweep ran
on four other cores, with 45 ngspice runs (the
switching bench at three corners and in 30 mismatch samples at tt, and the
bare-switch, array and capacitor benches at three corners). The figures come
from its ``spec/values.csv`` and the switching runs' logs. That commit's
bench ran eight cycles and took the edges and delays in cycles 3 and 6 only. DRC, LVS, extraction
and LEF pass for ``scpa_unit``: 276.63 by 43.54 um, 12044 um2, with 1472 fF
and 11082 resistors of wiring.

=====================  =======  =======  =======  ==========  =====
Figure                 tt       ss       ff       Limit       Unit
=====================  =======  =======  =======  ==========  =====
rise_vdd               213.3    262.2    175.1    200         ps
fall_vdd               158.1    206.4    128.2    200         ps
rise_vdd2              197.5    255.2    158.9    200         ps
fall_vdd2              195.5    255.5    161.3    200         ps
delay_rise_vdd         1662     2067     1390                 ps
delay_rise_vdd2        1616     1992     1308                 ps
delay_fall_vdd         1454     1710     1270                 ps
delay_fall_vdd2        1473     1733     1284                 ps
skew_rise              46.0     74.7     81.6     40          ps
skew_fall              18.8     23.0     14.3     40          ps
gap, least             166.1    207.2    151.3    30 to 120   ps
gap, greatest          349.6    550.5    285.2    30 to 120   ps
energy_vdd2            14.99    16.58    14.99    2.2         pJ
energy_vdd             16.92    14.86    18.95                pJ
backflow_1             78.6     71.4     79.3     10          fC
backflow_2             12.6     18.3     13.2     10          fC
backflow_3             328.1    360.0    310.6    10          fC
=====================  =======  =======  =======  ==========  =====

backflow_1 runs from the change to VDD2 mode through cycle 4, backflow_2 over
cycle 5, and backflow_3 from cycle 6 through the change back to VDD mode.

Over the 30 mismatch samples at tt, skew_rise is 41.6 to 48.6 ps, skew_fall
18.3 to 19.5 ps and the gaps 158.7 to 358.9 ps. The two greatest gaps at
every corner are on the rising edges of the first cycle after each mode
change, gap_rise_4 (VDD2 mode) and gap_rise_7 (VDD mode): 349.6 and 336.0 ps
at tt, 550.5 and 482.3 ps at ss, 236.5 and 285.2 ps at ff. The other gaps
are 195 to 343 ps on rising edges and 151 to 300 ps on falling edges.

Only skew_fall and its mismatch row are met.

Run time
--------

One switching run on the extracted cell is over the project's 25 s budget at
one thread by more than three times, and the stimulus is already as short as
its measures allow (the eight cycles above; the run stops 0.1 ns after the
last measuring window closes).

Run: the tt deck and netlist of the sign-off at commit ff048ce
(``build/signoff/scpa_cells/spec/switching_unit/tt``), copied and run alone
with ``taskset -c 7 ngspice -b run.sp`` while four other single-thread jobs
ran on other cores: 89.4 s wall, 87.5 s of it user time. A second run of the
same deck with ``.options acct`` and ``rusage all`` took 81.6 s and split as:

==================================  =========
Part                                Seconds
==================================  =========
netlist loading                     3.2
subcircuit and parameter expansion  10.7
netlist parsing                     4.0
transient (1257 time points,        64.4
4526 iterations)
of which matrix factoring           38.5
of which matrix loading             19.0
==================================  =========

So about 18 s go to reading the 500 devices with the kit's models before any
time step, and the transient costs about 8.5 ms of factoring an iteration.
The extracted cell holds 11082 resistors and 3470 capacitors; 7108 of the
resistors (64 %) lie inside VSS, VDD2 and DVDD, and 2959 are above 100 kohm.
The way down is a smaller extracted network, above all on the supply nets
(fewer tap contacts and wider, straighter rails), which belongs to the layout
refinement. The locked pending list admits no key of its own for a time
budget, so the miss is written in the reason of the sizing row
(``craftdrive:sizing:sweeps``), whose sweeps pay this time at every point.

Time step
~~~~~~~~~

The switching deck's largest time step was 100 ps. Run at ss on the
extracted netlist of a sign-off run of the tree just before commit ff048ce,
whose layout differs from ff048ce's only in the labels of E1 and E2, with
``tran 20p 21.65n 0 STEP``, the plate edges and gaps move with the step:

==========  ========  ========  =========  =========  =========  =========
Step        rise_vdd  fall_vdd  rise_vdd2  fall_vdd2  skew_rise  worst gap
==========  ========  ========  =========  =========  =========  =========
100 ps      268.0     222.1     274.0      277.5      71.1       567.0
50 ps       266.2     218.0     265.2      267.7      70.0       568.0
20 ps       262.2     206.4     255.2      255.6      74.6       550.4
10 ps       262.3     205.5     253.8      254.1      75.0       546.7
==========  ========  ========  =========  =========  =========  =========

(ps.) The 20 ps step reads within 3 ps of the 10 ps step on every edge and
within 4 ps on the worst gap, where 100 ps read up to 23 ps slow. The unit
cell's decks (switching, energy and sweep) now take a 20 ps largest step,
which costs about 1.5 times the run time of the 100 ps step (review row
R5-9).

Energy by block
---------------

``benches/energy_unit.sp`` (``craftdrive energy sizing/scpa_unit.tcl -corner
C``) runs the switching stimulus on a schematic copy of the cell,
``scpa_unit_split``, in which each block draws DVDD and VDD2 from a source of
its own: the logic (latches, decoder, non-overlap generator), the four level
shifters, the mode buffers and well-switch gates, the pull-down chain, the
VDD2-mode pull-up chain (``up``), the VDD-mode chain to MP3's gate stage
(``vdd``) and the switch. It prints each share over the steady VDD2-mode
cycle (5) and VDD-mode cycle (2). It is a diagnostic deck on the schematic,
without wiring, so its totals are below the extracted energy_vdd2.

Run: ``craftdrive energy sizing/scpa_unit.tcl -corner C`` for tt, ss and ff
at commit ff048ce (20 ps largest step). Energy in pJ over one carrier cycle;
rows under 0.005 pJ at every corner are left out.

=====================================  ======  ======  ======
VDD2-mode cycle (5)                    tt      ss      ff
=====================================  ======  ======  ======
DVDD, logic                            1.31    1.35    1.28
VDD2, level shifters                   2.15    2.17    2.22
VDD2, pull-down chain                  1.57    1.57    1.61
VDD2, VDD2-mode pull-up chain          2.48    2.47    2.54
VDD2, switch                           2.53    2.72    2.37
of which the load, C VDD2 squared      1.18    1.32    1.04
VDD2, VDD-mode chain (DR-10)           -0.001  0.004   0.000
Total (total_vdd2)                     10.04   10.27   10.03
=====================================  ======  ======  ======

VDD, the mode buffers and the chains' DVDD shares stay under 0.002 pJ in the
VDD2-mode cycle at every corner.

=====================================  ======  ======  ======
VDD-mode cycle (2)                     tt      ss      ff
=====================================  ======  ======  ======
VDD (switch only)                      0.75    0.81    0.69
DVDD, logic                            1.61    1.65    1.59
DVDD, VDD-mode chain and MP3's stage   2.22    1.83    2.89
VDD2, level shifters                   3.36    3.36    3.52
VDD2, pull-down chain                  1.54    1.54    1.61
VDD2, VDD-mode chain                   4.09    4.02    4.01
Total (total_vdd)                      13.58   13.21   14.31
=====================================  ======  ======  ======

The load's share is the charge that the plate and its 8 fF take from VDD2
times VDD2. ``tests/energy.test`` runs the energy deck, the switching deck and
the capacitor bench on the schematic at tt and checks that total_vdd2 equals
the switching deck's energy_vdd2 within 5 % (10.037 against 10.029 pJ) and
total_vdd its energy_vdd (13.584 pJ both), and that the load's share is
within 5 % of C VDD2 squared with C from the capacitor bench plus 8 fF
(1.179 against 1.170 pJ, with 99.4 fF from the bench). These figures are from
``tclsh tests/all.tcl`` on the tree of commit ff048ce; CI runs the test again.
The extracted cell takes 15.0 to 16.6 pJ in the same cycle (above), 5.0 to
6.3 pJ more than the schematic at each corner: the drawn wiring, which the
schematic copy does not carry.

MODE and EN timing sweep
------------------------

``craftdrive sweep`` runs the switching stimulus with MODE moved, on an
extracted netlist and a corner header, one deck a placement in its own
folder. The reference placement is the switching bench's own stimulus;
it also measures GN1's fall, the pull-up gate's fall and the closing of both
latch enables (E2 and E1), from which ``in_gap``, ``before_close`` and
``before_first_close`` are placed. The other placements put MODE's ramp at
CLK's fall plus 0, 100, 200 and 400 ps, 200 and 50 ps before CLK rises, a
quarter period into the high phase (``mid_high``), in the middle of the
rising-edge gap, 20 ps before the second latch closes, 20 ps before the
first latch closes (added after review row R5-8), and with EN rising
together with MODE in the high phase of cycle 3 (``en_with_mode``). Each
deck runs one carrier cycle past the switching bench, so that a code taken a
cycle late still lands in a counted window. Each cycle is counted from 1 ns
after its CLK rise over one period, against half of VDD: the number of plate
crossings, and the charge into VDD (the positive part of the current).

Run: ``craftdrive sweep sizing/scpa_unit.tcl -netlist CELLS -corner C
-header HEADER`` at commit 655229c, with CELLS the ``scpa_unit`` of that
commit from ``signoff extract`` and ``scpa_cap_100f``, and HEADER the corner's
model lines from a ``signoff sim`` run. The MODE columns give where MODE's
ramp starts, in ns after CLK starts to rise in cycles 3 and 6; the last
column is each run's wall time, at one thread on a core of its own while
the sign-off and other runs used the other cores.

::

   scpa_unit MODE and EN timing sweep at ss, times in ns after the CLK rise of the cycle
   reference cycle 3: GN1 falls at 1.384, GP3 at 1.484, gap middle 1.434, E2 falls at 0.095, E1 at 1.475
   reference cycle 6: GN1 falls at 1.374, GP1 at 1.530, gap middle 1.452, E2 falls at 0.097, E1 at 1.476
                         MODE    MODE  crossings by cycle     backflow by cycle (fC)                                                            run
   placement          cycle 3 cycle 6  0 1 2 3 4 5 6 7 8 9 10       0      1      2      3      4      5      6      7      8      9     10      (s)
   reference            0.400   0.400  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 244.71 298.08  18.69  18.66 384.27 244.93 247.21   0.65   0.45     51.0
   after_fall_0         1.250   1.250  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 300.74  18.58  18.88 382.14 245.32 247.21   0.65   0.45     43.1
   after_fall_100       1.350   1.350  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 245.72 298.13  18.69  18.83 383.44 246.96   0.65   0.45     45.3
   after_fall_200       1.450   1.450  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 245.84 298.13  18.69  19.14 383.44 246.96   0.65   0.45     45.0
   after_fall_400       1.650   1.650  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 246.09 298.13  18.69  18.86 383.44 246.96   0.65   0.45     40.4
   before_rise_200      2.300   2.300  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 245.79 298.13  18.69  18.87 383.44 246.96   0.65   0.45     43.5
   before_rise_50       2.450   2.450  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 246.49 298.13  18.69  18.87 383.44 246.96   0.65   0.45     47.8
   mid_high             0.625   0.625  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.28 298.12  18.69  18.87 384.25 244.93 247.21   0.65   0.45     44.0
   in_gap               1.409   1.427  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 245.83 298.13  18.69  18.95 383.44 246.96   0.65   0.45     38.0
   before_close         0.050   0.052  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 247.83 298.10  18.69  18.91 384.26 244.93 247.21   0.65   0.45     39.9
   before_first_close   1.430   1.431  0 0 2 2 2 2 2 2 2 0 0    0.45   0.42 245.26 245.83 298.13  18.69  18.98 383.44 246.96   0.65   0.45     48.9
   en_with_mode         0.625   0.625  0 0 0 0 2 2 2 2 2 0 0    0.45   0.45   0.48  97.15  18.67  18.87 381.64 244.83 247.21   0.65   0.45     50.6
   worst cycle 2 crossings (reference cycle 2), largest backflow 384.27 fC (reference cycle 6)

   scpa_unit MODE and EN timing sweep at ff, times in ns after the CLK rise of the cycle
   reference cycle 3: GN1 falls at 1.068, GP3 at 1.149, gap middle 1.109, E2 falls at 0.079, E1 at 1.435
   reference cycle 6: GN1 falls at 1.063, GP1 at 1.187, gap middle 1.125, E2 falls at 0.081, E1 at 1.436
                         MODE    MODE  crossings by cycle     backflow by cycle (fC)                                                            run
   placement          cycle 3 cycle 6  0 1 2 3 4 5 6 7 8 9 10       0      1      2      3      4      5      6      7      8      9     10      (s)
   reference            0.400   0.400  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.82 316.60  20.49  20.51 416.39 254.29 254.08   0.57   0.57     52.1
   after_fall_0         1.250   1.250  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 318.61  20.48  20.46 414.86 254.26 254.08   0.57   0.57     45.8
   after_fall_100       1.350   1.350  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 252.87 316.41  20.49  20.45 416.62 254.87   0.57   0.57     43.3
   after_fall_200       1.450   1.450  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 252.72 316.41  20.49  20.38 416.61 254.87   0.57   0.57     47.2
   after_fall_400       1.650   1.650  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 252.74 316.41  20.49  20.37 416.61 254.87   0.57   0.57     47.4
   before_rise_200      2.300   2.300  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 254.65 316.41  20.49  20.51 416.62 254.87   0.57   0.57     44.1
   before_rise_50       2.450   2.450  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 255.12 316.41  20.49  20.46 416.62 254.87   0.57   0.57     49.7
   mid_high             0.625   0.625  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.75 316.23  20.49  20.45 416.31 254.29 254.08   0.57   0.57     42.3
   in_gap               1.084   1.100  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 316.25  20.49  20.50 416.30 254.28 254.08   0.57   0.57     42.6
   before_close         0.034   0.036  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.51 316.37  20.49  20.40 416.40 254.29 254.08   0.57   0.57     47.3
   before_first_close   1.390   1.391  2 0 2 2 2 2 2 2 2 0 0  253.74   1.09 254.73 253.42 316.41  20.49  20.42 416.62 254.87   0.57   0.57     40.1
   en_with_mode         0.625   0.625  2 0 0 0 2 2 2 2 2 0 0  253.73   0.57   0.67  97.48  20.49  20.45 416.65 254.29 254.08   0.57   0.57     57.2
   worst cycle 2 crossings (reference cycle 0), largest backflow 416.65 fC (en_with_mode cycle 6)

What the sweep shows:

* Every switching cycle of every placement crosses half of VDD exactly
  twice, and the idle cycles 1, 9 and 10 not at all, at both corners: no
  placement gives a glitch, a runt or a lost pulse, and EN's fall in cycle 8
  is taken in cycle 9. At ff the operating point that the run starts from
  leaves the second latch holding EN high, so cycle 0 pulses once before the
  first code is loaded (review row LM-6).
* A MODE edge in the high phase (the reference, ``mid_high``,
  ``before_close``) is taken at the next low phase, and so is one that
  starts as CLK falls (``after_fall_0``). From 100 ps after CLK falls to the
  next rise (``after_fall_100`` to ``before_rise_50``, and
  ``before_first_close``) MODE waits a cycle at both corners, because the
  first latch has closed. ``in_gap`` is taken at ff, where the gap ends
  before CLK falls, and waits at ss.
* The charge into VDD does not depend on where MODE moves: 18.6 to 19.1 fC
  (ss) and 20.4 to 20.5 fC (ff) in each VDD2-mode cycle, 382 to 384 fC (ss)
  and 415 to 417 fC (ff) in the cycle that returns to VDD mode. The 10 fC
  row is missed in every VDD2-mode cycle.
* ``en_with_mode`` sends 97 fC into VDD in cycle 3 at both corners, while
  the cell is still disabled, as W and GN3 change under a plate held at
  ground.
* The VDD-mode cycles take 245 to 248 fC (ss) and 253 to 255 fC (ff) of
  positive current into VDD each, and 298 to 301 fC (ss) and 316 to 319 fC
  (ff) in the cycle whose low phase takes the change to VDD2 mode. The
  switching bench leaves them out of backflow.

Mode change and code loading
----------------------------

``doc/mode_change_probe.py`` runs the switching stimulus of the bench on an
extracted netlist and prints, cycle by cycle, the plate's peak against its
code, the edges and the delays, and for each mode change the times of its
events from the CLK fall that starts it. The runs below are on the
``scpa_unit`` of commit 655229c from ``signoff extract``, with ``scpa_cap_100f``
and each corner's model lines from a ``signoff sim`` run, one thread a run.

Every cycle takes its code at tt, ss and ff at -40 and 125 C, at tt and ss
at 27 C as well. At a change to VDD2 mode the last VDD-mode plate is low
before GWH falls (MPH and MWH on), and W and GP3 stand at 3.28 to 3.32 V and
3.13 to 3.29 V 0.2 ns before the first VDD2-mode pulse rises. At a change to
VDD mode GWH rises while the last VDD2-mode plate falls, Z and GWV follow
once the plate is low, and W and GP3 stand at 1.62 to 1.65 V and 1.54 to
1.69 V 0.2 ns before the first VDD-mode pulse. Times in ps after CLK falls:

==========  ========  ========  =====  =====  =====  ==========  =====  =====  ==========
Change      Corner    E2 opens  LSU    MB     GWH    plate low   Z      GWV    next rise
==========  ========  ========  =====  =====  =====  ==========  =====  =====  ==========
to VDD2     tt 27 C   327       613    1270   1994   1450        --     1409   2675
to VDD2     ss 125 C  354       675    1468   2366   1700        --     1636   2934
to VDD2     ff -40 C  300       556    1111   1713   1261        --     1228   2469
to VDD      tt 27 C   325       607    1104   1362   1466        1631   1755   2681
to VDD      ss 125 C  352       668    1242   1556   1715        1892   2059   2943
to VDD      ff -40 C  299       550    973    1194   1275        1422   1518   2478
==========  ========  ========  =====  =====  =====  ==========  =====  =====  ==========

(Run: ``doc/mode_change_probe.py CELLS HEADER OUT tt:27 ss:125 ff:-40 ss:-40
ss:27 tt:-40 tt:125 ff:125``. "plate low" is the last pulse of the old mode
falling through 10 % of its level, "next rise" the first pulse of the new
mode rising through 10 %; MB, GWH and GWV are at half of VDD2. The other
five points are in the ranges of the paragraph above.)

A MODE edge that moves while the first latch closes is the probe's
``--mode-after`` case: MODE's ramps start 40 to 120 ps after CLK falls in
cycles 3 and 6. At 40, 60, 70, 80, 90, 100 and 120 ps at tt 27 C,
ss 125 C and ff -40 C each edge is either taken in the next low phase or
waits one cycle, and the mode change then runs as above: the plate's lowest
level is -0.42 to -0.48 V and it stands at most 0.16 V over W, as with
MODE in the high phase. A rising MODE is taken up to 60 ps after CLK falls
at tt, 70 ps at ss and 40 ps at ff, and waits from there on; a falling MODE
waits from 40 ps on at tt and ff and from 60 ps on at ss.

The figures of the specification hold at VDD = DVDD = 1.65 V and VDD2 =
3.3 V (3.63 V in the stress rows) only. With all three supplies 10 % low
the codes are still taken at ss 125 C and tt 27 C, but the edges miss the
200 ps rows (rise_vdd 238 ps and rise_vdd2 273 ps at ss, rise_vdd 206 ps at
tt), and W and GP3 are still moving when the first pulse of a new mode
rises (W at 2.73 V and 1.37 V at ss). With all three supplies 10 % high
(VDD = DVDD = 1.815 V, VDD2 = 3.63 V) the stress bench reads stress_lv at
1.98 V at ss 125 C and 1.99 V at ff -40 C, past the 1.95 V row, on the
output PMOS of the second EN latch (gate to drain), and forward_bias at 0.51
and 0.62 V (``signoff sim`` of ``stress_unit`` with ``--at vdd=1.815 --at
vdd2=3.63`` on commit 655229c).

With the CLK high time at 0.85, 1.05 and 1.45 ns at ss 125 C, 0.85 and
1.45 ns at ss -40 C, and 0.85 and 1.65 ns at ff -40 C (``--high``), every
cycle still takes its code. A high time of 0.85 to 1.25 ns (34 to 50 %)
also leaves the mode change finished before the first pulse of the new
mode. At 1.45 ns (58 %) at ss 125 C and at 1.65 ns (66 %) at ff -40 C, W
and GP3 are still rising at the first VDD2-mode pulse (2.53 and 2.34 V at
ss), and that pulse's rise slows from 238 to 254 ps at ss. CLK through the
kit's clkbuf_2 and clkbuf_4 on DVDD (``--buffers``), whose low phase is
shorter than half a period, leaves every code taken at tt 27 C, ss 125 C
and ff -40 C. None of these clock runs has mismatch.

What the figures say
--------------------

The first cut, drawn, meets only the falling-edge skew. In order of what it
would take to fix:

* Latency. CLK to the plate takes 1.3 to 2.1 ns, more than the 1.25 ns half
  period. At ss the second latch is open only while the plate is high
  (review row R5-3), so the safety of a mode change rests on the mode
  signals reaching the switch after the plate has fallen, which the sweep
  and the reviewer's runs show with at least 0.34 ns to spare, and not on
  MN1 holding the plate when the latch opens.
* Edges. The bare switch with ideal 50 ps gate ramps gives rise_vdd 201 ps
  and rise_vdd2 191 ps at ss (``doc/switch_characterisation.rst``), at the
  limit already. In the drawn cell every edge at ss is 56 to 64 ps slower.
* Gap. The NAND-pair non-overlap generator alone gives about 200 to 270 ps
  between PDN and PU after extraction (review row R5-5), so no gap is under
  151 ps. The first rising edge after each mode change is worse still,
  because the mode change is still in flight (review rows R5-1, R5-2).
* Skew. The VDD-mode rise is the later one at every corner, by 46 to 82 ps,
  so the offset in the VDD2 branch (the third NMOS of the select NAND) is
  too small by that much. The falling edges are within 23 ps.
* Energy. The extracted cell takes 15.0 to 16.6 pJ per VDD2-mode cycle
  against 2.2 pJ. On the schematic the switch alone takes 2.5 pJ, of which
  the load is 1.2 pJ, and the four blocks of the drive path take 7.5 pJ,
  the level shifters 2.2 pJ of it; the extracted wiring adds 5.0 to
  6.3 pJ. This is review
  rows DR-1 and R4-10 on the drawn cell.
* Backflow. The charge into VDD at the change back to VDD mode, 310 to
  360 fC in the switching bench, has two parts (review row R5-4): MN3's
  gate swing from DVDD to VDD2, which sends 210 to 230 fC into VDD through
  its own channel and takes it back at the next change to VDD2 mode, and
  node X, which sits at 2.05 to 2.40 V in the steady VDD2-mode cycles
  rather than at or below VDD as the plan assumed. A probe run of the
  sweep's reference deck at ss on the netlist of the step study (100 ps
  step), with X, W and GN3 saved, shows X there and GN3 rising 0.49 ns before W falls in the
  cycle that returns to VDD mode (425 fC into VDD in that cycle).
  Holding MN3 on in VDD2 mode would remove both parts, at the cost of
  MP3's off-state leakage into VDD; it changes the plan and is left to the
  forward-bias and energy work.
* VDD-mode charge. The same probe run shows VDD giving 759 to 772 fC and
  taking back 164 to 177 fC in each VDD-mode cycle at ss, while the plate
  swings from -0.32 to 2.0 V. The plate's 128 fF at ss (with its wiring)
  needs about 250 fC to go from -0.32 V to VDD; the rest is not yet
  accounted for. The energy study takes it up.

The run time of the switching bench is the other open point for the next
issues: every sizing sweep on the extracted cell pays about 90 s a run.
