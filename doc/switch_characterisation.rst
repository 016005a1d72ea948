Bare-switch characterisation
============================

This page keeps the switch as it was first drawn, in two rows at the
first-cut widths. The switch is now one row along the unit cell's plate edge
at the sized widths, and ``doc/floorplan.rst`` gives its layout and its
bare-switch figures.

The bottom-plate switch ``scpa_switch`` is drawn by ``craftdrive layout`` at the
first-cut widths of ``sizing/scpa_unit.tcl``, which ``craftdrive size`` scales
from the review's 12/28/140/140 um to 0.9 of the 200 ps edges at ss: MN1 19.0,
MP1 49.1, MN3 and MP3 169.8, MWV and MWH 24.3 um, all L = 0.5 um. Its
figures below come from the Magic RC extraction of that layout, so they carry
the wiring of the drawn cell.

Layout
------

The NMOS devices sit in the bottom row, mirrored so that their source buses
face up, and the two n-wells form the top row: MP1 and MWH in the VDD2 well,
MP3 and MWV in the W well, 2.1 um apart, MWV last so that its source (DVDD)
can leave upwards. Every device has its own tap ring.
Sources meet on a metal1 bus beside the fingers, drains on a 0.8 um metal2
strap across the middle of the fingers, and gates on a poly and metal1 bar.
PLATE runs on metal3 along the MP1 and MP3 drain straps and down to MN1. VDD
is a metal3 plate over the MN3 drain strap, which feeds nothing else, and
DVDD leaves MWV's source upwards. X runs on metal2 straps between the facing
MN3 and MP3 source buses, and W on metal2 from MWH's drain and MWV's drain to
the W ring.

==================  ============
Figure              Value
==================  ============
Size                43.03 um by 20.95 um (901 um2)
Wiring              191 fF and 2495 resistors
==================  ============

These are from the sign-off run at commit ff048ce. An earlier draft had a
metal2 plate over each whole device. Its PLATE wiring was 53 fF and, at tt
with the review's widths and the bench of that time (``signoff sim`` of
``switch_bare``), rise_vdd2 was 231 ps and energy_vdd2 2.84 pJ, against
215 ps and 2.64 pJ with the straps.

Testbenches
-----------

``benches/switch_bare.sp`` drives the gates from ideal 50 ps ramps with 75 ps
between the off-going and on-coming half-swing points, at a 400 MHz carrier.
The plate carries the extracted ``scpa_cap_100f`` cell and 8 fF of wiring, with
the top plate at VSS. The run is one idle cycle, three VDD-mode cycles, three
VDD2-mode cycles and one VDD-mode cycle, with each mode change in the middle of
a low phase. Edges are taken on the last high phase of each mode, energy and
gate charge on the middle cycle, so that no mode change falls in the window.
The energy counts only the VDD and VDD2 sources, not the gate drive.

Until commit 6fe39b6 two more benches, ``switch_idle`` and
``switch_vdd_cell``, put a second switch under a top plate that followed
15/16 of a VDD2-mode cell's plate, as when 15 of the 16 array cells switch
together, with the watched cell idle or switching in VDD mode. The stress
bench of the unit cell now runs these cases with the drawn drivers
(``doc/stress_and_static.rst``), so both benches and their rows were removed.
Their last figures are kept in the table below.

Results
-------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` at commit ff048ce,
ending SIGNOFF OPEN. The rows come from its ``spec/values.csv``.

=================================  ======  ======  ======  ======
Figure                             tt      ss      ff      Unit
=================================  ======  ======  ======  ======
rise_vdd                           160.3   201.4   125.4   ps
fall_vdd                           109.1   150.5   85.6    ps
rise_vdd2                          146.9   191.5   115.1   ps
fall_vdd2                          144.6   194.9   115.6   ps
energy_vdd                         0.992   1.058   0.935   pJ
energy_vdd2                        3.217   3.418   3.032   pJ
qg_mn1                             131.1   129.0   133.8   fC
qg_mp1                             284.9   284.3   287.9   fC
plate_over_vdd                     0.554   0.546   0.564   V
plate_over_vdd2                    0.381   0.363   0.393   V
plate_under_vss                    0.532   0.522   0.540   V
idle_under_vss (limit 0.3)         0.303   0.333   0.274   V
vdd_cell_under_vss (limit 0.3)     0.563   0.564   0.558   V
vdd_cell_over_w (limit 0.3)        0.388   0.376   0.405   V
=================================  ======  ======  ======  ======

One ``switch_bare`` run at ss takes 18.4 s at one thread: the deck and
netlist of the sign-off run of the tree just before commit ff048ce, run alone
with ``taskset -c 6``.

What the figures say
--------------------

With the first cut's wider switch and ideal 50 ps gate ramps, every edge is
inside 200 ps except rise_vdd at ss, 201.4 ps. The margin is gone once real
drivers take the place of the ramps: the unit cell's edges at ss are 56 to
64 ps slower (``doc/unit_cell.rst``). The widths were scaled from the
review's 12/28/140/140 um switch, whose rise_vdd2 was 282 ps at ss on the
extracted layout.

The bare switch alone takes 3.0 to 3.4 pJ per VDD2-mode cycle, against the
2.2 pJ that the whole unit cell may take, and MN1 and MP1 add 131 fC and
285 fC of gate charge from VDD2, another 1.4 pJ. This is finding DR-1 of the
design review on the drawn layout: at these widths the switch cannot meet the
energy row whatever the drive path costs.

The floating plate is kicked 0.55 to 0.56 V above VDD in VDD mode, 0.52 to
0.54 V below VSS, and 0.36 to 0.39 V above VDD2 in VDD2 mode, all against the
0.3 V forward-bias row that the stress bench will hold (DR-8). Under the
array's top plate, an idle cell's plate goes 0.27 to 0.33 V below VSS, a
VDD-mode cell's 0.56 V, and a VDD-mode cell's plate rises 0.38 to 0.41 V
above its well W. These three rows were unmet when the stress bench took
their place.

The benches under the array's top plate had no DVDD source before commit
ff048ce, so MWV, whose source is DVDD, left W floating in them; the
vdd_cell_over_w figure of those runs (up to 0.82 V at ff) was wrong.
Until the decks were removed, ``tests/benches.test`` checked that every
supply of the switch had a source in them; ``tests/stress.test`` does the
same for the stress deck.
