Bare-switch characterisation
============================

The bottom-plate switch ``scpa_switch`` is drawn by ``craftdrive layout`` at the
first-cut widths of ``sizing/scpa_unit.tcl`` (MN1/MP1/MN3/MP3 = 12/28/140/140 um,
MWV and MWH 4 um, all L = 0.5 um). Its figures below come from the Magic RC
extraction of that layout, so they carry the wiring of the drawn cell.

Layout
------

The NMOS devices sit in the bottom row, mirrored so that their source buses
face up, and the two n-wells form the top row: MP1 and MWH in the VDD2 well,
MWV and MP3 in the W well, 2.1 um apart. Every device has its own tap ring.
Sources meet on a metal1 bus beside the fingers, drains on a 0.8 um metal2
strap across the middle of the fingers, and gates on a poly and metal1 bar.
PLATE runs on metal3 along the MP1 and MP3 drain straps and down to MN1, VDD
on metal3 from the MN3 drain strap to MWV, and X on metal2 straps between the
facing MN3 and MP3 source buses.

==================  ============
Figure              Value
==================  ============
Size                32.76 um by 21.37 um (700 um2)
Wiring capacitance  145 fF in all, 34 fF of it on PLATE
==================  ============

An earlier draft had a metal2 plate over each whole device. Its PLATE wiring
was 53 fF and, at tt with the bench of that time (``signoff sim`` of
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

``benches/switch_idle.sp`` and ``benches/switch_vdd_cell.sp`` put a second
switch under a top plate that follows 15/16 of a VDD2-mode cell's plate, as
when 15 of the 16 array cells switch together. The watched cell is idle with
EN low, or switches in VDD mode on the same edges.

Results
-------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` at commit 4fcb5be,
ending SIGNOFF OPEN. The rows come from its ``spec/values.csv``.

=================================  ======  ======  ======  ======
Figure                             tt      ss      ff      Unit
=================================  ======  ======  ======  ======
rise_vdd                           152.6   195.1   117.4   ps
fall_vdd                           134.2   192.8   101.7   ps
rise_vdd2                          215.3   282.4   167.9   ps
fall_vdd2                          182.4   254.8   141.4   ps
energy_vdd                         0.829   0.886   0.779   pJ
energy_vdd2                        2.642   2.814   2.480   pJ
qg_mn1                             87.7    86.3    89.4    fC
qg_mp1                             162.2   161.9   163.8   fC
plate_over_vdd                     0.555   0.544   0.571   V
plate_over_vdd2                    0.276   0.262   0.289   V
plate_under_vss                    0.504   0.487   0.519   V
idle_under_vss (limit 0.3)         0.339   0.373   0.306   V
vdd_cell_under_vss (limit 0.3)     0.532   0.529   0.531   V
vdd_cell_over_w (limit 0.3)        0.239   0.223   0.249   V
=================================  ======  ======  ======  ======

One switching run takes at most 21.7 s at one thread (``switch_bare`` at ss),
14.3 s for ``switch_idle`` and 12.9 s for ``switch_vdd_cell``, each timed
again on its own from the run folder of the same sign-off.

What the figures say
--------------------

The first cut no longer meets the VDD2-mode edges after extraction: rise_vdd2
is 215 ps at tt and 282 ps at ss, and fall_vdd2 255 ps at ss, against the
200 ps of the unit rows, even with ideal gate ramps. The VDD-mode edges stay
inside 200 ps. A run at tt with capacitance alone (``parasitics = "c"`` for
the switch) gave 187 ps for rise_vdd2, so roughly half the loss is wiring
capacitance on PLATE and half is resistance. The poly gate fingers are
contacted at one end only, and the extracted network puts about 500 to 650 ohm
between the GP1 pin and each MP1 finger, so they are the first suspect. The
sizing study has to take both into account, because the review's widths were
found on schematic netlists.

The bare switch alone takes 2.64 pJ per VDD2-mode cycle at tt, against the
2.2 pJ that the whole unit cell may take. MN1 and MP1 add 88 fC and 162 fC of
gate charge from VDD2, another 0.82 pJ. This confirms finding DR-1 of the
design review with the drawn layout.

The floating plate is kicked 0.54 to 0.57 V above VDD in VDD mode and 0.49 to
0.52 V below VSS, and 0.26 to 0.29 V above VDD2 in VDD2 mode, all against the
0.3 V forward-bias row that the stress bench will hold (DR-8). Under the
array's top plate, an idle cell's plate goes 0.31 to 0.37 V below VSS, and a
VDD-mode cell's 0.53 V, which is mostly its own gap kick. Both rows are unmet
and stand in ``signoff/pending``.
