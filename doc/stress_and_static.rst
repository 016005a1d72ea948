Stress, static current and forward bias
=======================================

Two benches show that the unit cell is safe to run: the stress bench, which
looks at every device terminal over a switching run with VDD2 at 3.63 V, and
the static bench, which measures the current that the cell draws when nothing
switches. Both run on the extracted netlist at tt, ss and ff under
``signoff run``.

Stress bench
------------

``stress_unit`` is a command bench, ``craftdrive stress sizing/scpa_unit.tcl``
(``craftdrive/stress.tcl``). signoff hands it the extracted netlist of
``scpa_unit`` and ``scpa_cap_100f`` (``$SIGNOFF_NETLIST``) and a header with
the corner's models and VDD2 at 3.63 V (``$SIGNOFF_HEADER``). The command
reads every line of the netlist and classifies each element:

=====================================  ========================================
Element                                Judged as
=====================================  ========================================
``sky130_fd_pr__nfet_01v8``, ``pfet``  stress_lv: gate to source, drain and body
``sky130_fd_pr__*fet_g5v0d10v5``       stress_mv: every pair of the four terminals
``sky130_fd_pr__cap_mim_m3_1``         not judged
R and C of the extraction              not judged
an instance of a subcircuit            its devices, under the instance's path
anything else                          the run fails, naming the line
=====================================  ========================================

Because the class comes from the model name in the netlist being simulated,
a device swapped to another model is judged under the other limit wherever it
sits, and no measure depends on a label in the layout.

The deck runs the switching stimulus of ``switching_unit`` on three copies of
the cell:

* ``xunit`` switches with its top plate at VSS (idle, VDD, VDD2 and VDD mode,
  both mode changes);
* ``xidle`` has EN tied low and MODE as ``xunit``'s, so it sits idle in both
  modes;
* ``xvdd`` has EN as ``xunit``'s and MODE low, so it switches in VDD mode.

The capacitors of ``xidle`` and ``xvdd`` share a top plate that follows 15/16
of ``xunit``'s plate, as when 15 of the 16 cells of the array switch together.
This is the worst case for forward bias that the plan's Load section names.

The run saves the node of every device terminal and writes them to a binary
raw file. The command then takes, for each device, the largest magnitude of
the voltage between each judged pair of terminals over the whole run, and for
each drain and source the largest forward bias against the body (body minus
drain for an NMOS, drain minus body for a PMOS). It prints stress_lv once for
each 1.8 V device and stress_mv once for each g5v0d10v5 device, each the worst
over the three copies, and forward_bias once, the worst junction of the run.
A comment line names the worst device of each figure. We work the pairs out
of the raw file rather than with ngspice ``let`` lines, because ngspice takes
several milliseconds to look up a vector among the 6000 saved ones, which
came to more than 5 min for the 12000 pairs of one run.

Static bench
------------

``benches/static_unit.sp`` runs the cell on a carrier of its own, with ideal
50 ps edges, and measures three windows:

=======================  ============  =========================================
Phase (ns)               CLK           What happens
=======================  ============  =========================================
0 to 2                   high          EN and MODE rise at 0.5 ns (first latch)
2 to 4                   low           the second latch passes EN and MODE
4 to 14                  high          VDD2 mode, plate high: ivdd_high and
                                       plate_static over 12 to 14 ns
14 to 16, 16 to 18       low, high     EN falls at 16.5 ns
18 to 28                 low           idle, MODE high: leakage over 26 to 28 ns
28 to 30                 high          MODE falls at 28.5 ns
30 to 40                 low           idle, MODE low: leakage over 38 to 40 ns
=======================  ============  =========================================

ivdd_high is the magnitude of the average VDD current plus that of the
average DVDD current over its window, in uA. plate_static is the lowest
plate voltage in the same window over the measured VDD2, so that a latch in
the wrong state fails the own row (at least 0.95) instead of reading a small
current. leakage is printed twice, once for each MODE, as the sum of the
magnitudes of the average VDD, DVDD and VDD2 currents.

Results
-------

Run: ``taskset -c 0,1 signoff run signoff/scpa_cells.toml`` on the working
tree of this change, started at 01:37 on 2026-12-21, before the planted
faults were added. The stress runs at tt and ss took a 20 ps step and the one
at ff a 40 ps step (the step changed while the run went on); the rows below
are each the worst printed value of the run.

=======================  ======  ======  ======  ===========  ====
Figure                   tt      ss      ff      Limit        Unit
=======================  ======  ======  ======  ===========  ====
stress_lv                1.886   1.896   1.880   at most 1.95 V
stress_mv                4.418   4.313   4.455   at most 5.5  V
forward_bias             0.740   0.617   0.784   at most 0.3  V
ivdd_high                0.055   0.376   0.016   at most 1    uA
plate_static             1.000   1.000   1.000   at least 0.95
leakage, MODE high       0.060   0.388   0.056   at most 1    uA
leakage, MODE low        0.073   0.394   0.036   at most 1    uA
=======================  ======  ======  ======  ===========  ====

Every row is met except forward_bias. The worst junction of every corner is
the drain of an MN1 finger of the switching copy (its plate below VSS), which
is where review rows R5-1, R5-2 and R4-2 put it. The idle and VDD-mode copies
under the array's top plate fail too, at a level-shifter node below VSS
(review row R4-6). The worst of each copy, from ``craftdrive stress`` run
again on the same netlists and headers with a 40 ps step:

===================  ======  ======  ======  ==========================================
Copy                 tt      ss      ff      Worst junction
===================  ======  ======  ======  ==========================================
switching (xunit)    0.742   0.614   0.784   MN1 drain (PLATE below VSS)
idle (xidle)         0.558   0.473   0.551   shifter nodes SHIFT_U_B, SHIFT_Z_B, SHIFT_M_B
VDD mode (xvdd)      0.578   0.502   0.608   SHIFT_U_B below VSS
===================  ======  ======  ======  ==========================================

The worst 1.8 V device is an NMOS of the GB gate at tt and ff and a PMOS of
it at ss. Their gate, EN2, is kicked about 0.24 V above DVDD and below VSS.
The worst
g5v0d10v5 device is an MP1 finger, drain to source, with the plate below VSS
and VDD2 at 3.63 V.

Both leakage states and the VDD2-mode static current are under 0.4 uA at ss
and under 0.08 uA at tt, and the plate sits at VDD2 in the ivdd_high window
at every corner.

Time step
~~~~~~~~~

At tt and ss the same netlists and headers were run with a 40 ps largest step
against the sign-off run's 20 ps. Every device's stress value moved by at
most 0.03 V, and the worst of each figure by at most 0.01 V (stress_mv at ss,
4.313 against 4.303 V). One run of the three copies took 195 s at one thread
with 40 ps against 286 s with 20 ps, so the bench now takes 40 ps. The
switching bench keeps 20 ps, because its edges move with the step (review
row R5-9).

Tests
-----

``tests/stress.test`` and ``tests/static.test`` hold the checks of both
benches (``make test``):

* a probe cell with one 1.8 V and one g5v0d10v5 device, and the same cell with
  the g5v0d10v5 PMOS swapped to pfet_01v8, which moves it to stress_lv;
* an ideal 2.5 V pulse on one terminal, read as 2.5 V within 2 mV on both
  devices and as forward bias of the PMOS drain;
* an ideal 0.5 V overshoot above the PMOS body, which fails the forward-bias
  row, and 0.29 V, which passes it;
* two devices with unequal peaks in both orders, one device in two copies in
  both orders, a missing pair, garbled netlists and raw files;
* ideal resistors across VDD, DVDD and VDD2 (10, 5 and 10 uA), read back
  within 1 % as ivdd_high and both leakage figures, and 1.01 uA from VDD
  with the plate held at 0.94 of VDD2, which fails the ivdd_high, leakage
  and plate_static rows;
* the schematic cell at tt with EN held low in the latch, and with EN and
  MODE raised in the low phase only, both failing plate_static, against the
  bench's own stimulus, which passes.

Planted faults
--------------

Three patches under ``tests/faults/`` plant the faults that these benches and
the switching bench must catch. signoff applies each to a copy of the
project, runs ``make -s views`` there, so that netlists, the probed-net list,
benches and layout are written again from the patched generator, extracts the
copy and simulates the row that the entry names.

===========================  ==============================================  ===========================
Entry                        What the patch changes                          Row that must fail
===========================  ==============================================  ===========================
level_shifter_pfet_01v8      XSHIFT_D_PB, the output PMOS of the pull-down   unit_stress_lv
                             shifter, becomes a pfet_01v8 (L 0.15 um) in
                             ``craftdrive/drive.tcl``, drawn in an n-well
                             of its own so that it reads back as a 1.8 V
                             device
isolation_well_vdd           MP3's body is VDD in the netlist, and MP3 gets  unit_ivdd_high
                             a well of its own tied to VDD in the layout;
                             MWV and MWH still switch W
nonoverlap_bypass_gap        PDN and PU are both inverters of GB, and the    unit_gap
                             cross-coupled NAND pair is gone
nonoverlap_bypass_energy     the same patch                                  unit_energy_vdd2
===========================  ==============================================  ===========================

Before the entries were added, each patch was applied to a clean clone, built
with ``make -s views`` and run through ``signoff run --only drc,lvs,pex``.
All three passed DRC, LVS and extraction, and the extracted netlists hold the
fault: ``X114 lsd shift_d_b VDD2 VDD2 sky130_fd_pr__pfet_01v8`` for the first,
VDD as the body of all 25 MP3 fingers for the second, and no PUN or PUI net
(477 devices against 500) for the third. The stress command on the first
copy's extracted netlist at tt read 4.107 V across the swapped device's
oxide, and the static deck on the second copy's schematic at tt read
ivdd_high at 3496 uA with the plate held at 0.82 of VDD2.

In the sign-off run at commit fd48aea (``taskset -c 4,5 signoff run
signoff/scpa_cells.toml``), both faults with a passing row were caught on the
extracted copies:

=========================  ===============================================
Entry                      Caught by
=========================  ===============================================
level_shifter_pfet_01v8    unit_stress_lv, 4.113 V at ff (limit 1.95 V)
isolation_well_vdd         unit_ivdd_high, 2468 to 2542 uA (limit 1 uA)
=========================  ===============================================

The gap and energy rows are unmet on the clean cell, so the bypass entries
cannot show a catch yet and stand in ``signoff/pending``. Under the bypass,
the same run read gaps of -298 to 495 ps at ss, -216 to 278 ps at tt and
-161 to 129 ps at ff (a negative gap is an overlap, at the falling edges),
and energy_vdd2 of 15.13, 16.13 and 15.25 pJ at tt, ss and ff against 14.98,
16.57 and 14.99 pJ on the clean cell. On the schematic at tt the bypass
raised energy_vdd2 from 10.03 to 10.32 pJ. Once the rows are met, the gap
entry is the one that catches the bypass, because its energy barely moves
and at ss even falls.
