Floorplan of the unit cell
==========================

The unit cell is drawn as a block of 74.17 by 119.61 um (8,916 um2 with the
implants that reach past its edges), where the first cell was a band of
338.6 by 43.7 um (14,784 um2). The drive path,
the switch and the widths are those of the first cell, so that every change
in the figures below is the layout's. Only the finger counts are new
(Fingers).

.. image:: floorplan_scpa_unit.png
   :width: 60%

The picture is drawn from ``build/gds/scpa_unit.gds`` by
``doc/floorplan_picture.py``: n-wells hatched in yellow, diffusion red, poly
blue, metal2 pink, metal3 cyan, metal4 orange, the metal5 VDD rail as an
outline. PLATE leaves at the bottom edge, towards the capacitors.

Layout
------

The switch runs in one row along the bottom edge: MN3, then MP3 and MWV in
the W well, MWH and MP1 in a VDD2 well, and MN1. X joins MN3's and MP3's
sources on metal3 where the two devices meet. Each device has its own tap
ring, and every source bus carries a metal3 strap with a via stack on each
source column. The drain straps of MP3, MP1 and MN1 sit high in their
fingers and the others' low, so the PLATE band on metal3 runs across the
high ones and crosses no other drain. PLATE drops to the bottom edge between
MP1 and MN1. Every gate bar faces up, and the six switch gates leave through
the top edge on metal4 trunks into the channel of the band above.

Four bands of gates stand over the switch. Each band is an NMOS row, a
routing channel and a mirrored PMOS row, as in a standard-cell row.

========  ========  ===================================================  ======
Band      Devices   Gates                                                Tracks
========  ========  ===================================================  ======
drivers   g5v0d10v5 last stages, in the switch's order, and their          8
                    middle stages
selects   g5v0d10v5 shifters, select gates, mode signals and delays        9
logic     1.8 V     clock gate, non-overlap loop, shifter inputs           9
latches   1.8 V     latches and enables                                    8
========  ========  ===================================================  ======

Each last stage sits over the switch fingers it drives, so the gate nets run
about 4 um from the band's channel to the switch. A 1.8 V band meets a
g5v0d10v5 band on its NMOS side, 2.5 um from the VDD2 well. Nets that two
bands share climb on metal4 trunks.

In a channel, a stub of the NMOS row that faces a stub of another net from
the PMOS row orders the two nets' tracks, and such orders can close a cycle
that no track assignment satisfies. Every gate stub may stand anywhere along
its gate bar and every drain stub anywhere along its drain strap, so each
device takes the first place along its row where none of its stubs faces
another net's stub. The channels then need exactly as many tracks as their
densest point.

Every row has a metal1 rail over its tap strip, under a metal3 strap that
also covers the row's source buses. The strap is stacked down to the rail
every 3.2 um, and a device whose source is on its body gets a stack on every
source column, three cuts tall, reaching from its bus to the rail. Metal4
straps 1.2 um wide cross the whole cell every 12 um, in turn VSS, VDD2 and
DVDD, and one of each lands on the switch's pad of that supply, where the
port label stands. A supply that a channel needs (VDD2 on a select gate's
input, DVDD on GP3's pull-up) takes a track across every strap of its own.
VDD runs on a metal5 rail across the cell over the switch, stacked down to
MN3's drain. The rails, the straps, the p-tap strips and the band wells reach
both cell edges, so that cells in a row of the array share them. The W well
keeps 24 um inside.

Fingers
-------

The largest fingers are 4 um for the 1.8 V devices, 8 um for the drivers and
10 um for the switch, set by gate resistance. Magic's extraction puts each
finger's gate behind about half its poly, which a small study of one PMOS
with ``signoff extract`` gave as about 82 + 48.7 w ohm for a g5v0d10v5 finger
of w um (three fingers of 17.8 um read 317 ohm in parallel, six of 8.9 um
86 ohm, twelve of 4.5 um 25 ohm). ``craftdrive fingers`` set the committed
record's finger counts again with these limits.

The plan expected finger widths from 3.5 to 20 um to move the edges by at
most 4 %. Drawn with 20 um switch fingers, the whole cell's edges at tt came
out 13 to 29 % slower than with 10 um fingers, and the run was no shorter:

==========  ===========  ===========
Row (tt)    10 um        20 um
==========  ===========  ===========
rise_vdd    157 ps       178 ps
fall_vdd    119 ps       154 ps
rise_vdd2   185 ps       212 ps
fall_vdd2   153 ps       188 ps
Run         48.9 s       49.2 s
==========  ===========  ===========

(The switching bench's tt deck from a ``signoff sim`` run on the cell as
first drawn, with each extraction, one thread.)

Budgets
-------

Figures of the compact cell: ``taskset -c 0,1 signoff run
signoff/scpa_cells.toml`` on a clean clone of commit 98c5abf, its floorplan
bench and layout figures. That run took 32 min 9 s on two cores with the
build before it (spec 1,219 s, faults 706 s), against 45 min. Figures of the first cell: the floorplan command on
``signoff extract`` of commit ab38e8c, and the layout log of that commit.
Single runs: each bench's deck of those runs again with ngspice (or the
stress command) on one otherwise idle core.

=============================================  ============  ==============  ==============
Figure                                         Budget        First cell      Compact cell
=============================================  ============  ==============  ==============
Area of scpa_unit                              1.8 x floor   14,784 um2,     8,916 um2,
                                                             7.78 x 1,900    4.44 x 2,010
Rail, worst supply port to a last stage or     5 ohm         88.8 ohm        36.4 ohm
the switch                                                   (VDD2)          (VDD2)
PLATE wiring                                   25 fF         63.4 fF         60.6 fF
GN1, GP1, GP3 wiring                           30 fF each    36.2, 35.3,     17.4, 22.8,
                                                             90.8 fF         76.5 fF
Signal-net wiring                              670 fF        1,343 fF        1,185 fF
Transistors                                    300           651             369
One switching run, tt, one thread              25 s          78.7 s          50.2 s
One stress run, tt, one thread                 75 s          184.4 s         145.8 s
One static run, tt, one thread                 15 s          41.2 s          33.8 s
=============================================  ============  ==============  ==============

GN1 and GP1 meet their budget and are own rows of the sign-off
(unit_wiring_gn1, unit_wiring_gp1). The other budgets are missed, and their
figures stand in the sizing row of ``signoff/pending``.

The area is 4.44 times the device-footprint floor that ``craftdrive::floor``
computes from the record (the goal area_over_floor of the sign-off). The
bands' rows are as tall as their tallest device, and most of the logic's
devices are single fingers of 1 to 3 um in rows cut for 4 um. Each channel
takes 7 to 7.8 um.

The run time is still twice the budget. The supply networks cost most of it:
with every resistor of VSS, VDD2 and DVDD taken out of the extracted netlist
(their pieces joined to the port) the tt run took 17 s instead of 49 s. Each
finger brings its own source and body terminal on a supply, and the
extraction joins them by a dense resistor network.

Rails
-----

``craftdrive rails`` measures the resistance from each supply port to the
supply side of every last stage and switch device, all fingers of a device
tied, as the plan defines it. That takes in the device's own contacts, and
the kit extracts 585 ohm for each contact cut to p diffusion (185 ohm to n
diffusion). ``doc/floorplan_rails.py`` splits each figure of the sign-off
run's netlist: the highest voltage, with 1 A into the device, of any node of
the supply net near the device's terminals is the supply network's share up
to the device's own metal, and the rest lies in the device.

========  ==========================  =======  ========  ========
Supply    Device (drain)              Total    Network   Device
========  ==========================  =======  ========  ========
VDD2      down_last P (GN1)           36.4     2.6       33.8
VDD2      up_last P (GP1)             20.5     2.5       18.1
VDD2      gn3_driver P (GN3)          19.6     3.3       16.3
VDD2      MP1 (PLATE)                 14.4     2.8       11.6
VDD2      well_h P (GWH)              14.2     2.7       11.6
VDD2      well_v P (GWV)              11.7     2.7       9.0
VDD2      MWH (W)                     11.7     2.7       9.0
VDD2      gp3_hold (GP3)              11.0     2.9       8.2
VSS       down_last N (GN1)           13.9     1.6       12.3
VSS       MN1 (PLATE)                  9.3     3.8       5.4
VSS       up_last N (GP1)              8.1     1.5       6.6
VSS       gp3_down (GP3)               3.3     1.7       1.6
DVDD      gn3_driver N (GN3)          22.0     19.3      2.7
DVDD      MWV (W)                     13.8     5.0       8.8
DVDD      gp3_up (GP3)                12.1     7.9       4.2
VDD       MN3 (X)                      2.2
========  ==========================  =======  ========  ========

(ohm; the floorplan bench and ``doc/floorplan_rails.py`` on the netlist of the
sign-off run of commit 98c5abf.)

The network's share is 1.5 to 3.8 ohm on VSS and VDD2. Most of each total
lies in the device: a small PMOS such as down_last's (3 fingers of 5.65 um,
about 32 source cuts) is over 18 ohm from its contacts alone, so the 5 ohm
budget cannot be met by the grid. DVDD reaches gn3_driver's NMOS, whose
source is off its body, through a channel track and a single cut at its
stub, and that share stays at 19 ohm; the review's row CF-2 found 30 ohm
before each supply track took a via at every strap of its own.

Shorting the supply networks (as in Budgets) took rise_vdd2 at tt from 185
to 168 ps and rise_vdd from 157 to 153 ps, so the rails still slow the
VDD2-mode rising edge by about 10 %.

Rows before and after
---------------------

Before: ``signoff sim`` of the switching, static and stress benches on a
clone of commit ab38e8c (the first cell), and for the mismatch rows the
sign-off run of commit 9296aea, whose netlists equal it (``doc/sizing.rst``).
After: the sign-off run of commit 98c5abf. Times in ps, energy in pJ, charge
in fC, currents in uA, voltages in V.

================  ======================  ======================  ======================  ==========
Row               tt                      ss                      ff                      Limit
================  ======================  ======================  ======================  ==========
rise_vdd          198 / 157               237 / 191               172 / 129               200
fall_vdd          167 / 121               215 / 163               142 / 97                200
rise_vdd2         212 / 185               269 / 238               171 / 146               200
fall_vdd2         193 / 150               249 / 198               162 / 122               200
skew_rise         134 / 6                 135 / 9                 107 / 13                40
skew_fall         28 / 11                 38 / 14                 23 / 10                 40
gap               5..239 / -9..176        -25..286 / -5..258      6..180 / -2..144        30..120
energy_vdd2       17.4 / 16.5             21.0 / 20.3             16.8 / 16.0             2.2
backflow          524 / 602               500 / 571               503 / 614               10
stress_lv         1.870 / 1.817           1.902 / 1.817           1.861 / 1.813           1.95
stress_mv         4.380 / 4.486           4.323 / 4.370           4.378 / 4.590           5.5
forward_bias      0.700 / 0.784           0.613 / 0.649           0.692 / 0.883           0.3
ivdd_high         0.058 / 0.023           0.457 / 0.292           0.015 / 0.005           1
leakage           0.124 / 0.115           0.542 / 0.446           0.051 / 0.057           1
plate_static      1.000 / 1.000           1.000 / 1.000           1.000 / 1.000           0.95
================  ======================  ======================  ======================  ==========

(before / after; the gap as least..greatest, backflow and leakage the worst
of their figures.)

================  ======================  ======================  ==========
Mismatch row      Before                  After                   Limit
================  ======================  ======================  ==========
skew_rise_mc      131..138                4.2..8.8                40
skew_fall_mc      27.6..28.3              10.9..11.6              40
gap_mc            -2..244                 -20..182                30..120
================  ======================  ======================  ==========

rise_vdd, fall_vdd, fall_vdd2 and skew_rise, with skew_rise_mc, were met at
every corner after extraction for the first time and left
``signoff/pending``; fall_vdd2 at ss had 1.7 ps to spare. The faster edges
kick the floating plate harder, so forward_bias and backflow grew.

These figures took the edges and delays in cycles 3 and 6 only. The first
pulse after the change back to VDD mode was slower, because the mode change
was still under way (rise 256 ps at ss, rising skew 163 ps). With the
second latch and the mode path as now built (``doc/plan_changes.rst``), and
the bench measuring every cycle, the sign-off run of commit 655229c reads
rise_vdd 157, 191 and 129 ps, fall_vdd2 151, 198.7 and 121 ps and
skew_rise 8.0, 23.4 and 9.7 ps at tt, ss and ff, and skew_rise_mc 5.7 to
10.1 ps, all met; rise_vdd2 reads 241 ps at ss, in the first VDD2-mode
pulse after VDD mode (238 ps in the steady cycles).

The switch on its own got a little slower. The bare-switch bench (ideal
50 ps gate ramps on the extracted scpa_switch) reads, before and after:

==========  ===============  ===============  ===============
Row         tt               ss               ff
==========  ===============  ===============  ===============
rise_vdd    131 / 136        164 / 167        103 / 109
fall_vdd    92 / 90          126 / 123        72 / 71
rise_vdd2   159 / 164        206 / 211        126 / 131
fall_vdd2   122 / 121        164 / 162        99 / 98
==========  ===============  ===============  ===============

(``signoff sim`` of ``switch_bare`` on commit ab38e8c, and the sign-off run
of commit 98c5abf, in ps.) The rising edges lose 3 to 6 % to the gate
resistance of 10 um fingers (7 um before) and to the longer PLATE band, so
the cell's faster edges come from its drive path and rails.

Abutment
--------

Two instances of ``build/gds/scpa_unit.gds`` placed side by side at the LEF
pitch of 74.17 um pass Magic's full DRC and the kit's KLayout deck
(``sky130A_mr.drc``) with no violation (a study run on commit 98c5abf's
layout, not in CI). The first try failed the KLayout deck at the seam
(review row CF-1). At ff the reviewer measured peaks of 10.0 mA from DVDD,
6.1 mA from VDD2 and 3.5 mA from VDD (review row CF-7).

Making the figures again
------------------------

::

    make views
    signoff extract signoff/scpa_cells.toml scpa_unit
    tclsh bin/craftdrive floorplan sizing/scpa_unit.tcl -netlist build/extracted/scpa_unit.spice
    $PYTHON_EXE doc/floorplan_picture.py build/gds/scpa_unit.gds doc/floorplan_scpa_unit.png
    python3 doc/floorplan_rails.py NETLIST build/signoff/scpa_cells/cells/scpa_unit/rc/flat.res.ext
