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

A tap ring 0.41 um wide, contacted on all four sides and strapped in local
interconnect and metal1, surrounds each device. A PMOS also gets its n-well
0.33 um beyond the ring. Where the source sits on the body (MN1, MP1, MWH and
the inverter's devices), ``tie`` joins the source bus to the ring in metal1.
The schematic writes each device as one instance per finger with ``m`` set to
the finger count, which LVS matches against the extracted fingers.

Cells
-----

============  ==========================================  =======
Cell          Contents                                    Ports
============  ==========================================  =======
scpa_switch   MN1, MP1, MN3, MP3 and the well switch      PLATE VDD VDD2 VSS GN1 GP1 GN3 GP3 GWV GWH
              MWV, MWH of rail W (inner nets X and W
              labelled)
scpa_inv      VDD-domain inverter on nfet_01v8 and        A Y VDD VSS
              pfet_01v8, the first piece of the drive
              path
scpa_cap_100f cap_mim_m3_1, 6.9 um square                 TOP BOT
scpa_cap_50f  cap_mim_m3_1, 4.9 um square                 TOP BOT
scpa_cap_25f  cap_mim_m3_1, 3.45 um square                TOP BOT
============  ==========================================  =======

The capacitor's bottom plate is metal3, 0.14 um larger than the capm top plate
on every side, with a further 1 um tab on one side that carries the BOT pin. The
top plate is reached through mimcc to a metal4 plate that carries TOP. The
bottom plate is the one the switch drives, because its wiring to the
substrate then loads the switch and not the array's output.

The switch layout is described with its figures in
``doc/switch_characterisation.rst``.

Figures
-------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` at commit 71aef5e,
ending SIGNOFF OPEN. DRC (KLayout deck and Magic's full rules), LVS, extraction
and LEF pass for all five cells. Capacitance is the ``caps`` bench, a 0 to VDD2
ramp on the bottom plate with the top plate at VSS.

=============  =========  ==========  =========================
Cell           Area       Wiring      Capacitance at ff, tt, ss
=============  =========  ==========  =========================
scpa_switch    700 um2    145.3 fF
scpa_inv       34.2 um2   7.35 fF
scpa_cap_100f  58.7 um2   7.51 fF     92.6, 105.9, 120.4 fF
scpa_cap_50f   32.0 um2   4.43 fF     47.4, 54.7, 62.8 fF
scpa_cap_25f   17.6 um2   2.67 fF     24.1, 28.1, 32.6 fF
=============  =========  ==========  =========================

The 100 fF cell reads about 6 fF above the plan's figures for the capacitor
alone (86, 100 and 116 fF once its 8 fF of wiring is taken off), because the
extraction adds the fringe between the metal3 bottom plate and the metal4 top
plate, about 4.6 fF, and the bottom plate's own wiring to the substrate.
