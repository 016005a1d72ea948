Cells and how they are drawn
============================

Every cell is drawn by the procedures in ``craftdrive/layout.tcl``, which run
inside Magic and paint the sky130A layers directly. No kit layout, generator
or PCell is used. ``craftdrive layout sizing/scpa_unit.tcl`` draws all cells of
the record and writes their GDS and LEF under ``build/``. The committed LEF in
``lef/`` must equal the rebuilt one.

Devices
-------

``craftdrive::layout::mos`` draws one fingered MOSFET of either class:

=========  =====================  ==================  ===========
Class      Models                 Diffusion           Tap ring
=========  =====================  ==================  ===========
``mv``     nfet_g5v0d10v5,        mvndiff, mvpdiff    mvpsd, mvnsd
           pfet_g5v0d10v5
``lv``     nfet_01v8, pfet_01v8   ndiff, pdiff        psd, nsd
=========  =====================  ==================  ===========

The diffusion runs along x with the poly fingers across it. Every source and
drain region is 0.29 um wide, which holds one column of 0.17 um contacts 0.06
um from each gate, so neighbouring fingers share their sources and drains.
The even columns are sources and meet on a metal1 bus below the diffusion, the
odd columns are drains and meet on a 0.8 um metal2 strap across the middle of
the fingers, and the gates meet on a poly bar above the diffusion, contacted
along its length to local interconnect and metal1. A device can be mirrored
about x so that its source bus faces up.

In the switch, a tap ring 0.41 um wide, contacted on all four sides and
strapped in local interconnect and metal1, surrounds each device, and a PMOS
also gets its n-well 0.33 um beyond the ring. Where the source sits on the
body (MN1, MP1 and MWH), ``tie`` joins the source bus to the ring in metal1.
The devices of the unit cell's drive path have no ring of their own (see
below). The schematic writes each device as one instance per finger with
``m`` set to the finger count, which LVS matches against the extracted
fingers, and gives each finger its junction areas and perimeters.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Cell
     - Contents
     - Ports
   * - scpa_unit
     - the drive path and scpa_switch as a subcell (GN1, GP1, GP3, E1 and
       E2 labelled)
     - CLK EN MODE PLATE VDD DVDD VDD2 VSS
   * - scpa_switch
     - MN1, MP1, MN3, MP3 and the well switch MWV, MWH of rail W (inner nets
       X and W labelled)
     - PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH DVDD
   * - scpa_cap_100f
     - cap_mim_m3_1, 6.9 um square
     - TOP BOT
   * - scpa_cap_50f
     - cap_mim_m3_1, 4.9 um square
     - TOP BOT
   * - scpa_cap_25f
     - cap_mim_m3_1, 3.45 um square
     - TOP BOT

The capacitor's bottom plate is metal3, 0.14 um larger than the capm top plate
on every side, with a further 1 um tab on one side that carries the BOT pin. The
top plate is reached through mimcc to a metal4 plate that carries TOP. The
bottom plate is the one the switch drives, because its wiring to the
substrate then loads the switch and not the array's output.

The switch is drawn in one row along the unit cell's plate edge: MN3, MP3
and MWV in the W well, MWH and MP1 in a VDD2 well, and MN1. Every gate bar
faces up and leaves at the top edge, and each source bus carries a metal3
strap with a via stack on every source column. ``doc/floorplan.rst``
describes it with the unit cell. ``doc/switch_characterisation.rst`` keeps
the first switch, drawn in two rows at the first-cut widths.

Unit cell
---------

``craftdrive/unit_layout.tcl`` plans and draws ``scpa_unit`` as a compact
block: the switch along the bottom edge and four bands of gates above it,
each an NMOS row, a routing channel and a mirrored PMOS row. Every device's
gate, drain and source reach the channel on metal2 stubs, and each device
takes the first place along its row where none of its stubs faces a stub of
another net from the other row, so that the channel router puts the nets on
metal3 tracks by the left-edge rule with no order between tracks. Devices in
a row have no tap ring: a tap strip runs under each row's metal1 rail under a
metal3 strap, and a source on the body joins the rail and the strap directly.
Metal4 trunks join the bands, and metal4 straps tie the rails to the supply
ports. ``doc/floorplan.rst`` gives the floorplan, its budgets and its figures.

The sign-off extraction keeps every resistor, so the drawn cell is built for
a small extracted network: no rings in the drive path, sparse tap contacts,
and short tracks for the nets that carry the clock edge.

Figures
-------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` on a clean clone
of commit 98c5abf, ending SIGNOFF OPEN. DRC (KLayout deck and Magic's full
rules), LVS, extraction and LEF pass for all five cells. Capacitance is the
``caps`` bench, a 0 to VDD2 ramp on the bottom plate with the top plate at
VSS.

=============  =============  =========  ==========  =========================
Cell           Size (um)      Area       Wiring      Capacitance at ff, tt, ss
=============  =============  =========  ==========  =========================
scpa_unit      74.17x119.61  8916 um2   1567 fF
scpa_switch    71.17x14.12   1008 um2   248.2 fF
scpa_cap_100f  8.18x7.18      58.7 um2   7.51 fF     92.6, 105.9, 120.4 fF
scpa_cap_50f   6.18x5.18      32.0 um2   4.43 fF     47.4, 54.7, 62.8 fF
scpa_cap_25f   4.73x3.73      17.6 um2   2.67 fF     24.1, 28.1, 32.6 fF
=============  =============  =========  ==========  =========================

The size is the LEF's; the area is the sign-off's bounding box of the GDS,
which takes in the implants that reach past the cell edges. The unit cell's
extracted network holds 8875 resistors, the switch's 2386.

The 100 fF cell reads about 6 fF above the plan's figures for the capacitor
alone (86, 100 and 116 fF once its 8 fF of wiring is taken off), because the
extraction adds the fringe between the metal3 bottom plate and the metal4 top
plate, about 4.6 fF, and the bottom plate's own wiring to the substrate.
