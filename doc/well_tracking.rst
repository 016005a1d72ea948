W tracking the plate
====================

In the product switch, rail W (the well of MP3 and MWV) is a mode rail: MWV
ties it to DVDD in VDD mode and MWH to VDD2 in VDD2 mode. We tried a variant in
which W follows the higher of PLATE and VDD in VDD mode, so that a plate
kicked above VDD during the non-overlap gap does not forward-bias MP3's drain
junction. We keep the mode rail, for the reasons at the end of this page.

The variant is a study record, ``sizing/variants/scpa_unit_tracking.tcl``. It
is a copy of ``sizing/scpa_unit.tcl`` with three more devices in its switch
section. ``craftdrive netlist`` and ``craftdrive layout`` add them only when
the record holds them, so the product netlists and layout are unchanged.

Circuit
-------

MWV now feeds an internal rail WV, not W. The three new devices sit in the W
well, as MP3 and MWV do.

======  ======  ======  ======  ====  ==========  ============================================
Device  Drain   Gate    Source  Body  Width (um)  Role
======  ======  ======  ======  ====  ==========  ============================================
MWV     WV      GWV     DVDD    W     24.28 (4)   DVDD onto WV in VDD mode, as in the product
MWR     WV      PLATE   W       W     24.28 (4)   WV onto W while the plate is low
MWT     PLATE   WV      W       W     6.07 (1)    PLATE onto W once the plate is a threshold above WV
MWK     WV      GWH     W       W     6.07 (1)    WV tied to W in VDD2 mode
MWH     W       GWH     VDD2    VDD2  24.28 (4)   W at VDD2 in VDD2 mode, unchanged
======  ======  ======  ======  ====  ==========  ============================================

Widths are totals, with the finger count in brackets, and every length is
0.5 um.

In VDD mode, MWV is on and WV sits at DVDD. While the plate is low, MWR is on
and holds W at DVDD through MWV. As the plate rises past DVDD minus a
threshold, MWR turns off and W floats. The plate then carries W up through
MP3's drain junction and MWR's gate, and once the plate is a threshold above
WV, MWT also conducts from the plate into W. When the plate falls back, MWR
turns on again and returns W to DVDD.

In VDD2 mode, MWV is off with its gate at VDD2, and MWH holds W at VDD2. MWK
ties WV to W, so MWT's gate sits at VDD2 and MWT stays off while the plate
swings between VSS and VDD2. The only path from VDD2 towards DVDD runs
through MWV, which is off, as in the product.

MWK was not in our first cut. Without it, WV floats in VDD2 mode, and MWR's
gate pumps it 0.50 to 0.60 V above W at every rising plate edge (first-cut
runs, tt, ss and ff, in ``/tmp/wtrack/runs_old/first_cut``).

Threshold against the limit
---------------------------

The forward_bias row allows 0.3 V on any junction. The threshold of
pfet_g5v0d10v5 (one 6.07 um finger, L = 0.5 um, 100 nA per square, source on
the body) is much larger.

======  ========  ==============
Corner  Temp (C)  Threshold (V)
======  ========  ==============
tt      27        0.92
ss      125       0.80
ff      -40       0.98
======  ========  ==============

MWT can therefore start to conduct only when the plate is already 0.8 to 1 V
above WV. Had W stayed at WV until then, MP3's drain junction would be
forward-biased well past the limit. Any tracking inside the 0.3 V window has to come from W floating with
the plate after MWR lets go. MWT only bounds the larger excursions. The
thresholds come from a DC sweep in ``/tmp/wtrack/vth`` (``vth_CORNER.sp``).

Layout
------

MWR, MWK and MWT follow MWV in the W well, each with its own tap ring, and
neighbouring rings share a side. WV runs on metal2 from MWV's drain through
the MWR and MWK drains to MWT's gate. The PLATE band on metal3 is extended to
MWT's drain and picks up MWR's gate. MWK's gate reaches GWH on metal3 across
the top row, landing on MWH's gate exit under its pin. The switch grows from
43.03 um to 52.57 um wide (20.95 um high in both cases), and the unit cell
from 276.63 um to 286.17 um.

The variant GDS (``tclsh bin/craftdrive layout
sizing/variants/scpa_unit_tracking.tcl -out /tmp/wtrack/layout_track``) has
no Magic DRC error in ``scpa_switch`` or ``scpa_unit``. Its Magic extraction
matches the variant netlists in netgen LVS, for the switch and for the unit
(``/tmp/wtrack/check_track``). The product GDS written by the changed
generator equals the one from the previous generator record for record,
apart from the date stamps, and its LEF equals ``lef/``.

Stress figures
--------------

Every figure is from the schematic netlists, with VDD2 at 3.63 V. For each
record, the cells from ``craftdrive netlist`` are joined into one file
(``scpa_unit.spice``, ``scpa_switch.spice`` and the three capacitor cells).
The corner header is ``craftdrive::spice::corner_header sky130A CORNER`` with
vdd2 set to 3.63 and ``.option klu method=gear`` added. The stress bench used
a 40 ps largest step. We ran everything in ``/tmp/wtrack/tree``, a copy of
the work tree with these changes, so that edits in progress elsewhere could
not reach the runs.

The overall figure is from the stress command::

    tclsh bin/craftdrive stress RECORD -header /tmp/wtrack/header_CORNER.spice \
        -netlist /tmp/wtrack/DESIGN/cells.spice -out /tmp/wtrack/runs/DESIGN_CORNER

where DESIGN is ``base`` for ``sizing/scpa_unit.tcl`` and ``track`` for the
variant. The breakdown by junction and instance comes from
``doc/well_tracking_junctions.tcl`` (run from a copy of the tree in ``/tmp/wtrack/tree``), which builds the same deck through
``craftdrive::stress::unit_body``, ``deck`` and ``evaluate`` and then takes
the peak of each junction voltage from the raw file. It prints the stress
command's report too, and its forward_bias equals the command's in all six
runs. Its folders are ``/tmp/wtrack/runs/j_DESIGN_CORNER``.

The instances are the switching cell (S, ``xunit``), the idle cell (I,
``xidle``) and the VDD-mode cell under the array's top plate (V, ``xvdd``).
Values are in volts, and a positive value is forward bias.

==================================  =========  =========  =========  =========  =========  =========
Junction                            tt base    tt var.    ss base    ss var.    ff base    ff var.
==================================  =========  =========  =========  =========  =========  =========
forward_bias (stress command)       0.604 V    0.614 V    0.526 V    0.512 V    0.646 V    0.644 V
PLATE over W (MP3, MWT drain)       0.262 S    0.237 S    0.214 S    0.196 S    0.289 S    0.249 S
PLATE over W, VDD-mode cell only    0.246 V    -0.184 V   0.213 V    -0.210 V   0.237 V    -0.176 V
X over W (MP3 source)               0.264 V    0.329 V    0.194 V    0.256 V    0.291 V    0.359 V
DVDD over W (MWV source)            0.325 V    0.393 V    0.271 V    0.338 V    0.350 V    0.419 V
WV over W (MWV, MWR, MWK drains)    (none)     0.194 S    (none)     0.176 S    (none)     0.209 V
W over VDD2 (MWH drain)             0.234 S    0.415 S    0.235 S    0.410 S    0.303 I    0.416 S
PLATE below VSS (MN1 drain)         0.591 V    0.547 V    0.526 V    0.504 V    0.612 V    0.565 V
==================================  =========  =========  =========  =========  =========  =========

The worst forward_bias of the stress command is the drain of the level
shifter's NMOS ``xshift_u_na`` in the VDD-mode cell, except for the base cell
at ss, where it is MN1's drain in the same cell.

Tracking does what it is meant to do in the VDD-mode cell: the plate no longer
rises above W there. The worst PLATE-over-W figure left is in the switching
cell, at a VDD2-mode falling edge where GP1's rise kicks the plate above VDD2.
Tracking does not reach that case, and it is under 0.3 V in both designs.

The worst X-over-W, DVDD-over-W and MN1 figures of the VDD-mode cell all fall
at VDD-mode rising edges. There GP3 falls by 1.65 V while the plate still
floats, which pulls the plate below VSS and W below DVDD together (review row
R5-6). In the variant, W is held there through MWR and MWV in series, so it
dips further. The W-over-VDD2 figure grows because MWR's gate couples each
VDD2-mode plate rise into W.

The width of MWR trades these against each other, as the runs at tt below
show. They are ``/tmp/wtrack/runs/j_mwr_half_tt`` and ``j_mwr_double_tt``,
from copies of the variant record with only MWR changed
(``/tmp/wtrack/mwr_half.tcl`` and ``mwr_double.tcl``). The middle column is
the variant itself.

================================  ==========  ==========  ==========
Junction at tt (V)                12.14 um    24.28 um    48.56 um
================================  ==========  ==========  ==========
PLATE over W, VDD-mode cell       -0.073      -0.184      -0.347
DVDD over W, VDD-mode cell        0.414       0.393       0.389
W over VDD2, switching cell       0.338       0.415       0.555
================================  ==========  ==========  ==========

None of the three widths brings every W junction under 0.3 V.

Plate edges and energy
----------------------

MWR's gate and MWT's drain load the plate. The switching testbench on the
schematic cells at ss (VDD2 at 3.3 V, as in the specification) reads as
follows. The runs are ``/tmp/wtrack/runs/edges_base_ss`` and
``edges_track_ss``, made by ``craftdrive::benches::schematic_run`` with the
deck of ``craftdrive::benches::switching``.

==================  ==========  ==========
Figure              Base        Variant
==================  ==========  ==========
rise_vdd (ps)       179.2       188.1
fall_vdd (ps)       120.2       128.0
rise_vdd2 (ps)      166.6       188.7
fall_vdd2 (ps)      159.5       181.0
energy_vdd (pJ)     13.21       13.27
energy_vdd2 (pJ)    10.27       10.67
==================  ==========  ==========

The VDD2-mode edges lose 22 ps. The extracted cell already misses the 200 ps
rows on them at ss (rise_vdd2 255.2 ps and fall_vdd2 255.5 ps in
``doc/unit_cell.rst``), so we cannot spare this.

Decision
--------

We keep W as a mode rail, as built. The reasons are:

* The junction that tracking fixes, PLATE over W in the VDD-mode cell, is
  already within the limit on the schematic (0.21 to 0.25 V).
* The binding junctions are PLATE below VSS at MN1 and the level shifter's
  NMOS drain, at 0.50 to 0.65 V. Tracking does not reach either, and
  forward_bias moves by at most 0.014 V.
* The variant raises every other W junction. DVDD over W and W over VDD2
  pass 0.3 V at every corner, and X over W at tt and ff. None of the MWR
  widths we tried avoids that. (DVDD over W is already 0.33 V at tt and
  0.35 V at ff in the base cell.)
* It costs 22 ps on the VDD2-mode edges at ss, 0.4 pJ per VDD2-mode cycle and
  22 % of the switch's width.

The VDD-mode junctions share one cause, GP3's fall during the gap, so the
forward-bias work continues there: a shorter gap (R5-5) or a slower GP3 fall
(R5-6).
