Design review
=============

The plan of the SCPA unit cell was reviewed before any design work, and the
findings below are kept here with the test or run that covers each. A row
whose covering part is not built yet says so and names that part. Figures
quoted in the failing cases are the review's own, from bare-switch decks with
ideal gate ramps; figures measured on our cells are in
``doc/switch_characterisation.rst`` with the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - The energy row is missed by about 1 pJ at the widths that meet the
       rise and fall rows.
     - blocker
     - VDD2 mode at tt with MN1/MP1/MP3=MN3 at 12/28/140 um: 2.06 pJ for the
       bare switch with its load, 0.67 pJ of MN1 and MP1 gate charge, and
       0.5 pJ or more for chains, shifters and logic, against 2.2 pJ.
     - Budget rebased. The sizing study measures energy by block and supply
       and records three attempts. If none reaches 2.2 pJ the row stays unmet
       with its best figure.
     - Partly: energy_vdd2 of ``switching_unit`` at three corners after
       extraction, the energy deck by block (``doc/unit_cell.rst``), and the
       sizing record's predicted energy at every corner against the extracted
       figure within 7 % (``doc/sizing.rst``). The floor and the three
       attempts are the energy study's, not done yet.
   * - DR-2
     - With MP3's well at VDD2 the VDD-mode rise cannot be met at ss.
     - blocker
     - ss, 124 fF: rise_vdd 548 ps at 100/100 um and 413 ps at 150/150 um.
     - MP3 sits on rail W with its own well and well switch. Sizing uses the
       corner's MIM capacitance and finger-derived junction areas.
     - The four rise and fall rows of ``switching_unit`` at three corners
       after extraction, and the first cut's widths from the corner's MIM
       capacitance and finger-based junctions (``doc/sizing.rst``). Not met
       at ss: rise_vdd 237 ps and rise_vdd2 269 ps with MP3 at 256 um.
   * - DR-3
     - Identical gate drive leaves the rising-edge mode skew at 32 to 92 ps.
     - blocker
     - 12/28/140 um, W in VDD mode: half-swing delay 115 against 193 ps at ss
       with 50 ps ramps.
     - A MODE-selected delay in the VDD2 branch, set by sizing from all three
       corners.
     - skew_rise and skew_fall of ``switching_unit`` on the extracted unit
       cell at three corners and in the 30 mismatch samples. The offset is
       the third NMOS of the VDD2 chain's select NAND, sized by the
       refinement through the on-going devices of the two pull-up chains
       (``doc/sizing.rst``). skew_rise is not met (107 to 135 ps).
   * - DR-4
     - The skew offset and the non-overlap spread squeeze the gap window.
     - major
     - A 30 ps gap at ff becomes about 73 ps at ss, and a 24 to 55 ps offset
       takes the VDD2-mode gap to 97 to 128 ps against 120 ps.
     - The sizing record budgets gap and skew together per corner, edge and
       mode, and both shifters make the same transition at each plate edge.
     - Every gap of ``switching_unit`` (both edges of every cycle in both
       modes) at three corners and in the 30 mismatch samples; the refinement
       holds every gap, formed from per-edge timing margins, against the row
       at three corners (``doc/sizing.rst``). Not met: -25 to 286 ps at ss,
       the first VDD-mode edge after VDD2 mode the latest.
   * - DR-5
     - The stress measures miss a swapped device and void every planted
       layout fault.
     - blocker
     - A level-shifter PMOS swapped to pfet_01v8 stays in a stress_mv list
       built from the sizing record.
     - Stress is a command bench that classifies devices by model in the
       netlist it is handed. Other benches probe only labelled nets.
     - The stress command (``craftdrive stress``, ``doc/stress_and_static.rst``)
       classifies each device of ``$SIGNOFF_NETLIST`` by model, and
       ``tests/stress.test`` swaps one device of a probe cell to pfet_01v8 and
       finds it under stress_lv. The fault entry level_shifter_pfet_01v8 of
       ``signoff/scpa_cells.toml`` plants the swap in the generator.
   * - DR-6
     - ivdd_high at a DC point behind a closed latch reads an undefined state.
     - major
     - EN = MODE = 1 with CLK held high, latch storing EN low: the well fault
       reads picoamps and passes.
     - ivdd_high is taken in a transient after the latch is loaded, and the
       own row plate_static needs PLATE at 0.95 of VDD2 there.
     - ``benches/static_unit.sp`` loads EN and MODE during a high phase and
       measures ivdd_high and the own row unit_plate_static (at least 0.95)
       at three corners. ``tests/static.test`` holds EN low in the latch, and
       raises the code in the low phase only, and both fail plate_static. The
       fault entry isolation_well_vdd ties MP3's well to VDD and must fail
       unit_ivdd_high.
   * - DR-7
     - A CLK-low latch lets a MODE change reach the switch while the plate is
       still high.
     - major
     - MODE falls during a high phase, reaches MN3's gate in about 290 ps
       while MP1 is released only after about 350 ps.
     - The latch is transparent only while the pull-down gate replica is
       asserted. See also R2-1 and R2-2, which change this again.
     - The own row unit_backflow of ``switching_unit`` at three corners, and
       the MODE and EN timing sweep (``craftdrive sweep``) at ss and ff.
   * - DR-8
     - The floating plate is kicked past the rails and forward-biases
       junctions, and no figure looks.
     - major
     - VDD mode, falling edge, MP3's gate swinging to VDD2: the plate peaks
       at 2.41 to 2.58 V against a well at 1.65 V.
     - MP3's gate swings from VSS to VDD in VDD mode. The own row
       forward_bias holds every junction to 0.3 V, and W follows the higher
       of PLATE and VDD if that fails.
     - The own row unit_forward_bias of the stress bench at three corners
       with VDD2 at 3.63 V, on a switching cell and on an idle and a VDD-mode
       cell under the array's top plate. ``tests/stress.test`` puts an ideal
       0.5 V overshoot above a well, which fails the row, and 0.29 V, which
       passes. The row is unmet (``signoff/pending``), and the W-tracking
       alternative is measured in ``doc/well_tracking.rst``.
   * - DR-9
     - The planned non-overlap fault cannot fail the energy row.
     - major
     - Removing only the feedback delay leaves 15 to 45 ps of gap, so the
       crowbar adds only 0.05 to 0.15 pJ.
     - The fault bypasses the whole generator. Its energy entry stays listed
       as a miss while the energy row is unmet.
     - The fault entries nonoverlap_bypass_gap and nonoverlap_bypass_energy
       of ``signoff/scpa_cells.toml`` (one patch, two rows). Both rows are
       unmet on the clean cell, so neither entry can show a catch yet, and
       both stand in ``signoff/pending`` as misses.
   * - DR-10
     - The shared pull-up chain toggles the MP3 branch in VDD2 mode.
     - major
     - At 200 um, MP3's last stage input costs about 0.75 pJ per VDD2 cycle.
     - MODE selects the branch ahead of its taper.
     - The energy deck (``benches/energy_unit.sp``, ``craftdrive energy``):
       the VDD-branch share (VDD2_VDD) of a VDD2-mode cycle is under
       0.02 pJ at every corner.
   * - DR-11
     - The CI time budgets contradicted the run count.
     - major
     - About 126 switching runs at 30 s exceed a 30 min budget on 2 cores.
     - CI starts from committed sizing records. One run is budgeted at 25 s,
       signoff run at 45 min and .ci/run at 55 min on 2 cores.
     - ``signoff run`` and ``.ci/run`` timed on two cores for each closing
       note, with the run count from the report. At commit fd48aea, with the
       stress and static benches and four fault entries, the sign-off made
       57 ngspice runs (45 for the rows, 12 for the faults) in 45 min 47 s,
       47 s over the budget, while a ``.ci/run`` of the same commit ran on
       two other cores. At commit 9296aea, with the switch-width fault's two
       entries added, it made 63 runs (45 for the rows, 18 for the six
       fault entries) in 51 min 5 s on cores 0 and 1, while ``make size``
       ran on six others for its first 9 min; the faults took 1068 s of it.
       The present cell's switching run on its extracted netlist takes 93 s
       and a stress run of three copies 218 s at one thread (tt), against
       25 s, written in the sizing row of ``signoff/pending``.
   * - DR-12
     - EN low does not act while CLK is parked high.
     - minor
     - With the carrier parked high the latch never opens.
     - An idle carrier parks CLK low, and the datasheet says so.
     - Partly: the static bench measures leakage with CLK parked low, once
       for each MODE, after a high and a low phase load the code. The
       datasheet does not exist yet.
   * - DR-13
     - The 400 um2 area row is out of reach at the widths the binding rows
       need.
     - minor
     - At 16/40/200/200 um the bare diffusion alone is 356 um2.
     - The row stays a printed stretch row, and the plate devices are not
       compressed to meet it.
     - ``signoff run`` reports scpa_switch.area_um2 (700 um2 for the switch
       alone). unit_area is printed once scpa_unit has a layout.

Second review
-------------

A second reading of the plan, with no simulation, raised the four cases
below. The first three held for the plan. Rows R2-1 and R2-2 changed the
mode and enable latch, and R2-3 and R2-4 added benches and figures. The
changes are in ``doc/plan_changes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - A MODE change late in the low phase reaches the switch with only the
       gap to settle.
     - major
     - VDD mode, plate low. MODE rises 20 ps before the latch closes and is
       accepted, so MP1 can pull the plate to VDD2 while W is still near VDD
       and MP3 is on.
     - Two latches: the first transparent while CLK is high, the second
       while CLK is low and the pull-down replica is asserted.
     - Not covered yet: the latch comes with the drive path, and the
       switching and stress stimulus gain a MODE change 20 ps before the
       second latch closes.
   * - R2-2
     - In a disabled cell the latch is always open, so EN can start a pulse
       in mid high phase.
     - major
     - EN low, CLK high. EN and MODE rise together 200 ps before CLK falls
       and pass at once, giving a short pulse while W and MN3's gate are
       still moving.
     - The same two latches, so a new code passes only during a low phase.
     - Not covered yet: an EN rise during a high phase, with MODE changing,
       in the switching and stress stimulus.
   * - R2-3
     - A grounded top plate is not the worst case: the other cells pull an
       idle plate below VSS.
     - major
     - 15 cells in VDD2 mode fall together and the common top plate drops
       by 15/16 of VDD2. The idle cell's MN1 carries its capacitor's
       displacement current.
     - Benches with the top plate driven by the array's waveform, for an
       idle cell and a VDD-mode cell. The limit stays at 0.3 V, so MN1 has
       to grow or its drive change; the sizing study decides.
     - The own row unit_forward_bias of the stress bench, whose idle and
       VDD-mode cells sit under a top plate that follows 15/16 of a
       switching cell's plate, at three corners. It replaces the bare-switch
       rows switch_idle_under_vss, switch_vdd_cell_under_vss and
       switch_vdd_cell_over_w and their benches.
   * - R2-4
     - Array efficiency needs the VDD-mode energy, which no bench measured.
     - major
     - The array model would take the VDD2-mode overhead, or the VDD2 total
       less the VDD load, for cells in VDD mode.
     - energy_vdd over a steady VDD-mode cycle, and a per-mode overhead in
       the array model.
     - Partly: switch_bare prints energy_vdd. The switching bench and the
       array model come later.

Review of the second turn
-------------------------

The plan's own design review records five findings of its second turn,
RV-1 to RV-5. They are kept here with what covers them in the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Row
     - Finding
     - Covered by
   * - RV-1
     - The backflow row fails on a correct cell, because MN3's gate charge
       would flow into VDD.
     - The logic and the MN3 gate driver run from DVDD, and the energy deck
       shows that VDD feeds only the switch. The own row unit_backflow is
       printed for every VDD2-mode cycle and both mode changes.
   * - RV-2
     - The latch replica puts VDD2 on 1.8 V gates.
     - The second latch's enable uses PDN, so no VDD2-swing signal enters
       the logic (``doc/plan_changes.rst``). stress_lv comes with the stress
       bench.
   * - RV-3
     - The static bench never loads its code.
     - ``benches/static_unit.sp`` raises EN and MODE during a high phase and
       measures the high phase after the next low phase. plate_static at
       three corners, and ``tests/static.test`` with the code raised during
       the low phase only, which fails plate_static.
   * - RV-4
     - ``make size`` cannot rewrite its record on a clean checkout.
     - ``make size`` reads only the request, the locked limits and the
       committed margins file, which ``craftdrive margins`` writes from a
       named sign-off run. ``make size`` on a clean clone rewrote the run
       log byte for byte and the record up to the name of its run log, which
       the committed record now has as written (``doc/sizing.rst``). CI
       builds the first cut beside it but does not compare the record,
       since the refinement is not run in CI.
   * - RV-5
     - The run-time budget may not hold for the whole cell.
     - One switching run on the extracted unit cell, timed at one thread,
       and the sign-off time on two cores, in ``doc/unit_cell.rst``. The
       run takes about 89 s against 25 s; the miss is written in the
       sizing row of ``signoff/pending``.

Review of the changed plan
--------------------------

The changes were then given, with the specification alone, to a reviewer
who worked concrete cases through them, partly with short ngspice runs of the
first-cut switch on the schematic models and ideal sources. The figures in
this table are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - W collapses in VDD mode.
     - blocker
     - Steady VDD mode at tt: the MP3 last stage on W takes 0.46 pC per
       cycle to charge MP3's gate, which a 4 um MWV with 1.65 V of drive
       cannot supply. W swings from 0.67 to 2.3 V and MP3 never turns off.
     - In VDD mode the MP3 last stage runs from VDD, and W is only the well
       and the VDD2-mode hold level. Otherwise about 1 pF on W and a much
       wider MWV.
     - unit_forward_bias of the stress bench on the drawn cell, whose
       VDD-mode cycles run with the drawn well switch. It judges junctions
       against W but does not print the minimum of W.
   * - R3-2
     - W rises above VDD2 and forward-biases MWH's drain.
     - major
     - Steady VDD2 mode at 3.63 V: each plate rise couples into W through
       MP3's drain junction and gate overlap, and W rises 0.51 V over VDD2
       at ss.
     - Local capacitance on W, or a well for MWH that follows the higher of
       W and VDD2.
     - unit_forward_bias: every device's drain and source are judged
       against its own body terminal, so MWH's drain on W is judged against
       its VDD2 body.
   * - R3-3
     - The two latches can race at the rising CLK edge.
     - blocker
     - The first latch opens one buffer after CLK rises, the second closes
       only after its two-gate enable. A code that wins passes both latches
       at the start of a high phase, so MP1 can turn on before MN3 and the
       well switch move.
     - The first latch's enable is taken from the second latch's enable
       being low, so that the two never overlap, with a stated hold margin.
     - Not covered yet: a deck that times the second latch closing against
       the first latch's output at ss, ff and over the mismatch samples
       comes with the drive path.
   * - R3-4
     - The backflow row fails at every change from VDD2 to VDD mode.
     - major
     - W and MP3's gate discharge through MWV into VDD, 0.41 pC in the last
       VDD2-mode cycle against 10 fC.
     - W is discharged to VSS through a device of its own before MWV
       connects it to VDD. The limit stays.
     - Not covered yet: the own row backflow in the switching bench.
   * - R3-5
     - Leakage, power-up and an idle restart leave the latch state undefined.
     - major
     - With CLK held low the first latch never loads, so each leakage run
       measures whatever state the operating point picked.
     - The leakage bench loads each MODE with one high phase. The datasheet
       and the behavioural model state the power-up order and the one-cycle
       start.
     - The static bench loads each MODE of the leakage states with a high
       and a low phase. The datasheet and behavioural model do not exist yet.
   * - R3-6
     - The first-cut MN1 leaves the idle plate below VSS.
     - major
     - Idle cell, top plate falling 3.40 V: -0.59 V at ff with a 60 ps ramp
       for 12 um, -0.34 V for 24 um and -0.22 V for 36 um.
     - The idle displacement current becomes a constraint of the first-cut
       sizing, and its energy cost is booked in the sizing study.
     - unit_forward_bias, the same case as R2-3, with the drawn drivers in
       place of ideal gate ramps.
   * - R3-7
     - The top-plate waveform of the new stress runs is under-specified.
     - minor
     - The dip depends on the edge rate (-0.59 V at 60 ps against -0.41 V at
       100 ps, both at ff).
     - The top plate is a 15/16 copy of the corner's own VDD2-mode plate, at
       VDD2 of 3.63 V in the stress bench, for the idle cell in both MODE
       states and the VDD-mode cell with its edges 40 ps early and late.
     - Partly: the stress bench's top plate follows 15/16 of the corner's own
       switching plate with VDD2 at 3.63 V, and its idle cell sees both MODE
       states. The VDD-mode cell runs on the same CLK as the others; the
       cases with its edges 40 ps early and late are not run, because each
       would add a fourth copy of the cell to a run that already takes about
       3 min at one thread.
   * - R3-8
     - No steady VDD-mode cycle is measured for energy_vdd.
     - major
     - The VDD-mode window holds the mode change or follows the enable, and
       the W discharge makes the last cycle read low.
     - Three cycles in each mode, and the energy taken over the middle one.
       The unit bench's windows follow the latched code.
     - switch_bare (three cycles in each mode, energy of the middle one).
       The unit switching bench follows.
   * - R3-9
     - The array energy model misses mode changes and the wiring.
     - minor
     - A change from VDD to VDD2 mode costs about 1.25 pJ, and the 8 fF of
       wiring to VSS costs C V^2 every cycle, not the coupling share.
     - An energy per mode change and per EN change, weighted by the code
       sequence, and the wiring kept in the overhead.
     - Not covered yet: the array model.
   * - R3-10
     - The VDD2-mode plate is kicked above VDD2 at its falling edge.
     - minor
     - 60 ps gap and ideal 50 ps ramps: VDD2 + 0.35 V at ss and + 0.39 V at
       ff, forward-biasing MP1's drain into its well.
     - Held by forward_bias in the stress bench, with the gap and the edge
       rates as the means.
     - Partly: switch_bare prints plate_over_vdd2. The binding row comes with
       the stress bench.

Review of the drive path
------------------------

The drive path as first designed (``doc/plan_changes.rst``) was given, with
the specification alone, to a reviewer who worked cases through a schematic
copy of it with short ngspice runs at tt, ss and ff. The figures in the
failing cases are the reviewer's, from that schematic copy. The drive path
was then changed as the fix column says, and the changed plan went to a
second review (the next table).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - A mode change reaches the switch after the next rising edge has
       started at ss.
     - blocker
     - The second latch opened about 0.85 ns after CLK fell, from a replica
       of the pull-down chain, and M arrived after LSU. The first VDD2-mode
       gap was 185 ps. Going back to VDD mode, Z never rose and GP3 stayed
       near 2.5 V, so the first VDD-mode gap was 168 ps.
     - The second latch's enable uses PDN, the logic's pull-down request.
       MN3's gate driver has an inverter of its own (MG), so M only drives
       selects and the well-switch NANDs, and the mode shifter is stronger.
     - The gaps of the first cycle in each mode (gap_rise_4 and gap_rise_7
       of ``switching_unit``) at three corners, and the MODE and EN timing
       sweep at ss and ff. Not met yet: see ``doc/unit_cell.rst``.
   * - R4-2
     - The VDD-mode rising edge pulls the floating plate below VSS and W
       below DVDD.
     - blocker
     - Plate at -0.39 V (tt) in a steady VDD-mode cycle, DVDD above W by up
       to 0.38 V, X above W by up to 0.35 V.
     - Not fixed in the drive path yet. The gap has to open at MP3's
       threshold rather than at half of GP3's swing, or the plate held
       through it.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R4-3
     - The steady gap exceeds 120 ps at ss because the chains do not track.
     - major
     - VDD2 rising gap 123 ps (149 ps with junction areas) at ss, and the U
       chain 106 ps slower than the D chain.
     - Partly: a NAND pair replaces the NOR in the non-overlap generator,
       and the drive path is drawn wider than balanced. Balancing the chains
       on the drawn cell is left to the sizing refinement.
     - Every gap of ``switching_unit`` at three corners and in the 30
       mismatch samples. Not met yet.
   * - R4-4
     - Y and Z are high together at every VDD-mode falling edge.
     - major
     - Z rose 77 to 125 ps before Y fell, about 200 fC of DVDD shoot-through
       per cycle.
     - Open. A Z phase taken from PU instead of CLK was tried on the
       schematic and moved MP3's turn-off after MN1's turn-on (falling gap
       of -97 ps at tt), so it was not kept.
     - The energy deck's DVDD_VDD share in the VDD-mode cycle.
   * - R4-5
     - The DVDD return of the pull-down replica overshoots DVDD, and the
       1.8 V NOR on it sees more than 1.95 V.
     - major
     - PDN_L swung -0.40 to 2.03 V, 2.05 V gate to body on the NOR.
     - No VDD2-swing signal enters the logic any longer: the second latch's
       enable uses PDN.
     - unit_stress_lv of the stress bench at three corners with VDD2 at
       3.63 V.
   * - R4-6
     - The level shifters' inner nodes go below VSS.
     - major
     - OB 0.48 to 0.61 V below VSS at every edge.
     - Open.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R4-7
     - The stack node of a NAND whose series input is static goes below
       VSS.
     - major
     - The unselected select NAND's stack node 0.43 to 0.49 V below VSS.
     - Every NAND has its switching input nearest the output. The reviewer
       found that this brings the worst case to 0.21 to 0.45 V.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R4-8
     - GP3 overshoots VDD2 in VDD2 mode.
     - major
     - GP3 0.33 to 0.37 V over VDD2 with MPH at 8 um.
     - MPH is twice as wide.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R4-9
     - An idle cell's MN1 cannot hold the plate when the array's top plate
       falls.
     - major
     - Plate at -0.33 to -0.37 V with MN1 at 12 um.
     - MN1 grew to 19 um with the first cut. Whether it is enough is open.
     - unit_forward_bias of the stress bench, on an idle cell under the
       array's top plate at three corners.
   * - R4-10
     - The drive path costs more energy than the whole row allows.
     - major
     - energy_vdd 6.2 pJ against energy_vdd2 5.4 pJ at tt, a shifter with
       its load about 0.65 pJ, so the quarter cell cannot meet 2.2 pJ.
     - Open, for the energy study.
     - The energy deck (``craftdrive energy``) and ``doc/unit_cell.rst``.
   * - R4-11
     - Supplies short briefly at the mode changes.
     - minor
     - MPH on 323 ps before Z fell, MWV on 193 ps before MWH off.
     - The well switch and MPH switch on late and off early (GWH =
       NAND(M, MD), GWV = NAND(MB, MBD)).
     - The backflow windows over both mode changes in ``switching_unit``.
   * - R4-12
     - GN3 falls after W and GP3 rise, so charge flows into VDD at the
       change to VDD2 mode.
     - minor
     - 102 fC (tt) into VDD before GN3 fell.
     - W and GP3 rise only after the delay of MD, and GN3's driver has its
       own inverter (MG).
     - The first backflow window of ``switching_unit``. Not met yet.
   * - R4-13
     - The latch state at power-up is undefined.
     - minor
     - The operating point gave EN2 = MODE2 = 1 with EN and MODE low.
     - Every bench loads a code in cycle 0 and measures nothing in it. The
       datasheet will state the power-up order.
     - ``switching_unit`` (cycle 0 loads).

Review of the drawn cell
------------------------

The changed drive path (``doc/plan_changes.rst``) and the specification were
then given to a second reviewer, who ran the switching bench's stimulus and
variants of it on the extracted unit cell at ss and ff, saving the inner
nets. The figures in the failing cases are the reviewer's, from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - The first VDD2-mode pulse after a mode change comes before W and GP3
       have reached VDD2.
     - blocker
     - W floats for 1.26 ns at ss (GWV rises at 11.25 ns, GWH falls at
       12.51 ns) and the plate rises at 12.21 ns inside it: PLATE above W by
       0.45 V at ss and 0.34 V at ff. GP3 floats near 1.2 V until MPH turns
       on, so MP3 conducts the plate into X.
     - Open. The reviewer's proposal, tried with a behavioural stand-in
       only, holds the cell in its pull-down (GB gated by a READY signal,
       MODE2 = M = MD and MB = MBD) while a mode change is in flight, at
       the cost of the first pulse of the new mode. It changes the plan
       and goes through review with the forward-bias work.
     - unit_forward_bias of the stress bench, whose switching cell runs both
       mode changes of the switching stimulus with VDD2 at 3.63 V, at three
       corners.
   * - R5-2
     - At the change to VDD mode, W and GP3 swing while the plate floats.
     - blocker
     - GN1 falls at 18.50 ns at ff, then GWV falls and W drops from 3.3 to
       1.4 V, and GP3 falls from VDD2: the plate goes to -0.80 V (ff) and
       -0.66 V (ss), against the 0.3 V forward-bias limit.
     - Open, as R5-1.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R5-3
     - The second latch is open while the plate is high, so the argument
       that a new code reaches the switch only after MN1 is on does not
       hold as written.
     - major
     - At ss the second latch opens 0.92 ns after CLK falls and closes
       0.12 to 0.14 ns after CLK rises, all of it inside the plate's high
       time; MODE2 lands 0.26 ns after CLK rises. The mode signals (MB) move
       at least 0.34 ns after the plate's fall at both corners, so the
       switch still sees the change only in a low phase.
     - ``doc/plan_changes.rst`` now states the timing as measured. The
       mode change still overruns the low phase (R5-1, R5-2).
     - The MODE and EN timing sweep at ss and ff (``doc/unit_cell.rst``):
       two plate crossings in every switching cycle of every placement.
   * - R5-4
     - The backflow row cannot be met by this switch: MN3's gate swing and
       the charge of X both go into VDD at the change back to VDD mode.
     - blocker
     - 344 fC (ss) and 318 fC (ff) at the change to VDD mode, 70 and 79 fC
       at the change to VDD2 mode. A bare MN3 of the first cut sends 209 fC
       (ss) into VDD when its gate rises and takes it back when it falls. X
       sits at 1.8 to 2.4 V in VDD2 mode, not at or below VDD as the plan
       says.
     - Open. The reviewer proposed counting net charge; that is not taken,
       because the row counts the charge into VDD. Keeping MN3 on in VDD2
       mode (X held at VDD, no gate swing, MP3 alone blocking) is the
       candidate for the energy and forward-bias work; its cost is MP3's
       off-state leakage into VDD, which ivdd_high bounds.
     - The own row unit_backflow of ``switching_unit`` (on
       ``signoff/pending``) and the sweep's backflow per cycle.
   * - R5-5
     - The NAND-pair non-overlap generator alone exceeds the 120 ps gap.
     - blocker
     - PDN to PU takes 239 ps (rise) and 268 ps (fall) at ss and 196 and
       217 ps at ff on the extracted cell, 134 and 142 ps at ss on the
       schematic.
     - Open, for the sizing sweeps: one small, lightly loaded delay per
       branch, and PDN and PU buffered alike so that the shifter inputs, the
       second latch and ZLN do not load the timing nodes.
     - Every gap of ``switching_unit`` at three corners and in the 30
       mismatch samples (on ``signoff/pending``).
   * - R5-6
     - Every VDD-mode rising edge pulls the plate below VSS.
     - major
     - -0.34 V (ss) and -0.38 V (ff) with GP3 swinging 1.65 V; the same as
       R4-2.
     - Open: a shorter gap (R5-5), a slower GP3 fall or a clamp.
     - unit_forward_bias of the stress bench, which judges every drain and
       source junction of the extracted cell at three corners.
   * - R5-7
     - A falling EN reaches GB after CLK has risen.
     - minor
     - EN falling 0.4 ns into the high phase at ss: EN2 falls 247 ps after
       CLK rises, GB dips to 0.20 V for about 250 ps and PDN makes a 0.83 V
       runt, which the shifters filtered in that run. A rising EN2 has 59 ps
       of setup at ss.
     - Open: EN2's setup against CLK goes into the sizing budget.
     - Not covered yet: the sweep moves EN only upwards.
   * - R5-8
     - The placement 20 ps before the second latch closes does not exercise
       a latch, because the first latch is closed then.
     - minor
     - MODE 20 ps before the first latch closes settles 0.40 ns (ss) before
       the second latch opens.
     - The sweep gains ``before_first_close``, MODE 20 ps before the first
       latch's enable E1 falls, beside the issue's ``before_close``.
     - The sweep at ss and ff (``doc/unit_cell.rst``); sweep-deck-3 and
       sweep-run-4 of ``tests/sweep.test`` place it.
   * - R5-9
     - The bench's 100 ps largest step is coarse for its own rows.
     - minor
     - With the step capped at 20 ps, gap_rise_8 at ss reads 482 against
       517 ps and rise_vdd2 255 against 272 ps.
     - The unit cell's decks take a 20 ps largest step, which reads within
       3 ps of a 10 ps step on every edge at ss.
     - The step study in ``doc/unit_cell.rst``; sweep-deck-1 of
       ``tests/sweep.test`` reads the step back.
   * - R5-10
     - MG is an inverter of MB, not a buffer.
     - minor
     - ``mode_gn3`` makes MG = NOT MB, which gives GN3 the right sense.
     - The wording of R4-1 and ``doc/plan_changes.rst`` says inverter.
     - drive-gate-9b of ``tests/drive.test``.

Review of the sizing
--------------------

The sizing as built (``doc/plan_changes.rst``, "Sizing as built", in its
first form: ratio margins on every row, MN3 three times MP3) and the
specification were given to a reviewer, who worked cases by hand and with
ngspice runs on the wired schematic and the extracted decks of the named
sign-off run at tt and ss. The figures in the failing cases are the
reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1
     - The refinement never holds energy_vdd2 to its limit.
     - blocker
     - A run with every timing row met and 16.58 pJ predicted is judged to
       meet.
     - Kept, and said so: energy_vdd2 is the objective, because its row is
       out of reach (Budgets), and it stays in ``signoff/pending`` with its
       figure. While no design meets, the ranking charges 0.02 of excess per
       pJ, so that the search does not trade a large rise in energy for a
       small cut in excess. The record's ``predicted`` block gives it at
       every corner.
     - refine-judge-5 and refine-better-4 of ``tests/refine.test``; the
       sign-off's unit_energy_vdd2 figure.
   * - R6-2
     - A ratio margin on a skew near zero is wrong both ways.
     - major
     - At tt with the up_on group scaled by 0.99, 4.61 ps on the schematic
       predicts 24.8 ps but extracts 42.5 ps; by 0.9, 34.5 ps predicts
       185.9 ps but extracts 4.3 ps.
     - Margins per signed CLK-to-plate delay, the skew formed from the
       scaled delays.
     - refine-timed-2 and refine-timed-3 of ``tests/refine.test``; the
       predicted against extracted table of ``doc/sizing.rst``.
   * - R6-3
     - A ratio on the gap row scales a difference and pairs least with
       least.
     - major
     - The up_on group by 1.96 at tt: least gap 12.0 ps on the schematic,
       16.1 ps predicted, 42.1 ps extracted; gap_rise_4 79 ps, 113 ps
       predicted, 185 ps extracted.
     - Margins per gap trigger and target delay, each gap formed from them.
     - refine-timed-1 and refine-timed-4 of ``tests/refine.test``.
   * - R6-4
     - The pair current at MN3 three times MP3 is overestimated.
     - major
     - The sweep bench gives 1.24 at ss, the estimate 2r/(1+r) gives 1.5.
     - MN3 is drawn as wide as MP3, where the estimate is exact. The series
       estimate for other ratios is not replaced.
     - firstcut-switch-4 of ``tests/firstcut.test`` runs the ratio path;
       the drawn ratio is 1 (``sizing/scpa_unit.tcl``).
   * - R6-5
     - MN3 at three times MP3 raises the backflow, which the refinement does
       not judge.
     - major
     - backflow_3 360 to 544 fC at ss and 311 to 532 fC at tt.
     - MN3 as wide as MP3. Backflow is not among the refinement's rows: it
       is unmet by 36 times on the present cell (R5-4), and as a constraint
       it would rank every design by it alone.
     - The sign-off's unit_backflow figure, in ``signoff/pending``.
   * - R6-6
     - An MP1 chain over its delay budget stops the whole refinement.
     - major
     - MP1 at 81.35 um: "MP1 gate chain to 159.5 fF: least delay 259.1 ps
       (3 stages) is over the budget of 250 ps".
     - Three stages are drawn whatever the budget, so the refinement's
       chains take a budget of 1000 ps and the record gives each chain's
       delay. A candidate whose bench cannot measure ranks last instead of
       stopping the search.
     - size-knob-5 of ``tests/size.test``; refine-failed-1 of
       ``tests/refine.test``.
   * - R6-7
     - Couplings counted as grounded move the gaps in opposite directions
       by edge.
     - minor
     - Grounding the 2283 couplings of the extracted netlist at tt: VDD-mode
       rising gaps +19.3 ps, falling gaps -16.7 ps.
     - Not done: the couplings stay grounded. The per-edge timing margins
       carry the error of the named run's design, not of a design far
       from it.
     - Open. The predicted against extracted table of ``doc/sizing.rst``
       shows how far it goes.
   * - R6-8
     - A design whose later corners were never run can rank best.
     - minor
     - max_runs 5: x = 0.5 met ss, its tt run was cut off, and it was
       returned as best with no row named.
     - A design whose runs stop before its last corner is left out of the
       ranking.
     - refine-incomplete-1 of ``tests/refine.test``.

Review of the buffered shifter inputs
-------------------------------------

For a time each plate shifter took its input pair from two inverters in
series after the non-overlap loop (PDN_B then PDN_A, PU_B then PU_A), so that
the loop's nets would no longer carry the shifters' wide input devices. That
change and the specification were given to a reviewer, who ran the switching
bench on wired schematic decks before and after it. The change was dropped
on these findings, and the cell keeps the shifter inputs of the reviewed
drive path.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7-1
     - The gaps take a share of the added delay.
     - major
     - At ss the loop shortens by 35 to 38 ps on both edges, but PDN to
       PDN_A takes 181 ps against 125 ps for PU to PU_A, so gap_rise_5 goes
       from 36.8 to 55.2 ps and gap_fall_5 from 9.0 to -27.1 ps.
     - Change dropped.
     - ``craftdrive/drive.tcl`` as reviewed; drive-gate-8 of
       ``tests/drive.test``.
   * - R7-2
     - With the inputs one inverter apart the shifter output floats, and its
       undershoot grows.
     - major
     - LSD reaches -0.385 V at ss against -0.296 V before, LSU -0.332 V
       against -0.275 V.
     - Change dropped. The shifters' nodes below VSS stay part of the
       forward-bias work (R4-2, R5-2).
     - The stress bench's forward_bias figure.
   * - R7-3
     - The refinement's wiring had no line for the new nets and kept the old
       route on PDN and PU.
     - major
     - Moving the shifters' share of the wiring from PDN and PU to PDN_A and
       PU_A moves the gaps by 22 to 34 ps.
     - Change dropped, and every margins file since is written from an
       extraction of the drawn topology. A net of the cell without a wire
       line still gets no wiring capacitor, silently.
     - Open for the silent skip: no test yet.
   * - R7-4
     - A schematic deck kept the bench's supply defaults over the corner's.
     - minor
     - A corner header with vdd2 at 3.63 V still read vdd2_level 3.300 V,
       because the bench's own ``.param`` line came later.
     - The schematic deck drops the bench's supply line, so the corner's
       values hold.
     - benches-schematic-1 of ``tests/benches.test``.

Review of the floorplan
-----------------------

The plan's own review of its floorplan has four rows, FP-1 to FP-4. They are
kept here with what covers them in the compact cell (``doc/floorplan.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FP-1
     - The area budget cannot be met at the first cell's widths.
     - major
     - The first cell's devices alone take about 2,140 um2 at the kit's
       least dimensions.
     - The layout tool computes the device-footprint floor, and the cell
       must stay within 1.8 times it.
     - ``craftdrive::floor`` (floor-footprint-1 to 5 of ``tests/floor.test``
       against hand figures), the floor printed beside the drawn area by
       ``craftdrive layout``, and the goal area_over_floor in every
       ``signoff run``. The compact cell is 4.41 times its floor of 2,010
       um2, and the miss stands in the sizing row of ``signoff/pending``.
   * - FP-2
     - Mode changes at many placements would lengthen the sign-off's decks.
     - major
     - About 50 ns decks at ss and ff, about 50 min of sign-off.
     - Placements run in the tool's sweep, and the sign-off benches keep one
       change each way.
     - The decks are unchanged; the sign-off time of each run is in the
       closing notes and ``doc/floorplan.rst``.
   * - FP-3
     - A compact floorplan alone does not bring the rails under 5 ohm.
     - minor
     - The compact bare switch measures 14.3 ohm from VDD2 to MP1.
     - A via stack from every source strip to the strap above it, and an own
       measure of the tied-source resistance.
     - ``craftdrive rails`` (extracted-rails tests of
       ``tests/extracted.test``) in the floorplan bench of every ``signoff
       run``. The rails read 14 to 36 ohm; most of each is inside the
       device, through the kit's contact resistance (``doc/floorplan.rst``).
   * - FP-4
     - Abutting rows with shared rails breaks the well-spacing rules.
     - minor
     - An HV and an LV n-well may not touch, and W differs from cell to cell.
     - A 1.8 V row meets a g5v0d10v5 row only on its VSS side, with 2.5 um
       between the bands, and W keeps inside the cell edges.
     - DRC of the cell in every ``signoff run``, and a study run of two cells
       abutted at the LEF pitch (CF-1).

Review of the compact floorplan
-------------------------------

The section "Floorplan as built" of ``doc/plan_changes.rst`` and the
specification were given to a reviewer, who built the cell, extracted it and
ran its benches, and checked two abutted cells, the taps, the supply
currents, the rail measure and the planted faults. The figures in the failing
cases are the reviewer's, on the cell as first drawn (commit 26b4809).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CF-1
     - Two cells abutted in an array row fail the kit's KLayout deck.
     - blocker
     - hvi.2a, 0.43 um against 0.7 um at the seam: the HV marker of the
       driver bands' NMOS rows followed their tap strips, which stopped
       0.4 um inside each edge. Magic's deck passed the pair.
     - The p-tap strips run to the cell edges, and their HV marker with
       them. The n-tap strips stay 0.4 um inside their wells.
     - A study run (not in CI): two instances at the LEF pitch of 74.17 um,
       with Magic's full DRC and the kit's ``sky130A_mr.drc``, no violation
       on either (``doc/floorplan.rst``). The array tile brings it into the
       sign-off.
   * - CF-2
     - The rails miss 5 ohm, and for DVDD the cause is the wiring, not the
       contacts.
     - major
     - With the kit's diffusion contacts at 0 ohm, DVDD still read 30 ohm:
       the driver band's DVDD sources reached the port through one via3 on
       a 0.44 um channel track and a detour over the 1.8 V bands. Every
       source stack had one via1 and one via2 cut.
     - Each supply track of a channel is fed from every metal4 strap of its
       own; the source stacks of a source on its body reach down to the
       rail, three cuts tall; the metal4 straps are 1.2 um wide.
     - The floorplan bench's rail figures in every ``signoff run``: DVDD 32
       to 22 ohm, VSS 15 to 14 ohm, VDD2 38 to 36 ohm. The 5 ohm budget
       stays missed, in the sizing row of ``signoff/pending``.
   * - CF-3
     - The DVDD feed of GP3's pull-up is past the kit's electromigration
       limit.
     - major
     - gp3_up's DVDD drain carries 0.82 mA on average (2.27 mA RMS, 8.94 mA
       peak) at ff through one via2 and one via3 cut, against 0.48 mA a cut.
     - A drain on a supply gets two stubs, each with its own via to the
       track, and the track takes a via3 at every DVDD strap it crosses.
     - layout-rows-5 of ``tests/layout_plan.test`` (two stubs). The current
       was not simulated again: at 0.82 mA it is 0.41 mA for each via2.
   * - CF-4
     - The area is 4.4 times the floor, and the cell is 1.6 times taller
       than wide.
     - major
     - 74.17 by 119.61 um, 8,872 um2, against 1.8 times 2,010 um2.
     - Not fixed. The sizing row of ``signoff/pending`` carries the miss.
     - The goal area_over_floor of every ``signoff run``.
   * - CF-5
     - The PLATE and GP3 wiring budgets cannot be met with this switch.
     - major
     - The bare switch alone holds 59.3 fF on PLATE and 31.1 fF on GP3; 39 fF
       of PLATE's is MP3's drain columns against its own source columns and
       gate fingers, and grows with MP3's width.
     - A decision of the plan: split the budget into the switch's and the
       routing's share, thin MP3's drain metal, or a narrower MP3.
     - The floorplan bench's wiring figures; the miss stands in the sizing
       row of ``signoff/pending``.
   * - CF-6
     - The transistor count and the run time are over budget.
     - major
     - 369 transistors against 300; 55 s for a switching run at ff against
       25 s. 20 um switch fingers alone would give 335.
     - Not fixed. Gates contacted at both ends with 16 um driver fingers and
       8 um 1.8 V fingers, and a second tap strip in each row, would give
       279 transistors.
     - The floorplan bench's transistor count; the miss stands in the sizing
       row of ``signoff/pending``.
   * - CF-7
     - The plan's peak currents do not describe this cell.
     - minor
     - At ff: DVDD 10.0 mA, VDD2 6.1 mA, VDD 3.5 mA.
     - Recorded in ``doc/floorplan.rst``.
     - The reviewer's run only.
   * - CF-8
     - VDD had no rail at the cell edges.
     - minor
     - VDD's only pin was a metal3 strip over MN3's drain.
     - A metal5 VDD rail crosses the whole cell over the switch, on a stack
       from MN3's drain.
     - DRC and LVS of every ``signoff run``; the VDD rail figure of the
       floorplan bench.

Review of the second latch and the mode change
----------------------------------------------

The section "Mode and enable latch" of ``doc/plan_changes.rst``, as first
changed (the second latch on E2 = NOR(E1, CLK), MODE2B from its storage
node), and the specification were given to a reviewer, who ran the switching
stimulus on the extracted cell of that change with MODE and EN moved through
the first latch's closing, at tt, ss and ff. LM-1 and LM-2 are the faults
that the change repairs, LM-3 to LM-7 are the reviewer's, and LM-8 came from
our own runs after the reviewer's fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 28 20 22

   * - Row
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LM-1
     - EN and MODE not taken below 85 C on a slow wafer.
     - blocker
     - ss 27 C: E2, opened by PDN, peaked at 0.82 to 0.91 of DVDD.
     - E2 = NOR(E1, CLK), wider enables.
     - unit_code_load, unit_code_load_slow.
   * - LM-2
     - The first pulse after a mode change was slow.
     - blocker
     - ss: first VDD-mode rise 256 ps, rising skew 163 ps; W and GP3 still
       moving.
     - The mode change starts 0.3 ns after CLK falls.
     - Every cycle's edges, delays and skews.
   * - LM-3
     - At a change to VDD2 mode W and GP3 are still near DVDD when the first
       VDD2-mode pulse rises.
     - major
     - At ss 125 C GWH fell 243 ps after the plate's half-way point and the
       plate stood 0.46 V over W. MD took 1.39 ns from M through inverters
       of 0.7 and 1.4 um into well_h's 20 um input.
     - The MD and MBD inverters are 1.4 and 2.8 um, and MD's second one 2.8
       and 5.6 um.
     - ``doc/mode_change_probe.py`` on the extracted cell of commit
       655229c: W at 3.28 to 3.32 V and GP3 at 3.13 to 3.29 V 0.2 ns before
       the first VDD2-mode pulse, tt, ss and ff at -40 and 125 C
       (``doc/unit_cell.rst``).
   * - LM-4
     - A MODE or EN edge 64 to 102 ps after CLK falls, while the first latch
       closes, settled slowly under the load of the open second latch, so
       the mode signals moved as the next pulse began.
     - major
     - tt, MODE falling 67 ps after CLK: ZLN only pulsed, GP3 fell from
       3.6 V to 0 in one step and the plate reached -0.80 V (-0.70 V at ss,
       -0.83 V at ff).
     - The latches' clocked feedback is 1.4 um and the first latches'
       outputs twice as wide, so the first latch settles before the second
       one passes its code.
     - The probe with MODE starting 40 to 120 ps after CLK falls at tt, ss
       and ff on commit 655229c: each edge is taken or waits a cycle, the
       plate stays above -0.48 V and at most 0.16 V over W
       (``doc/unit_cell.rst``). EN was not moved that way. The
       specification gives EN and MODE no setup or hold time; the
       datasheet, not written yet, is to state one.
   * - LM-5
     - Three statements of the plans say that the mode signals change only
       while MN1 holds the plate.
     - minor
     - At ss 125 C the second latch is open from 16.62 to 17.60 ns and MN1
       is off from 16.46 to 17.72 ns.
     - ``doc/plan_changes.rst`` gives the order of the mode change as a
       timing order with its figures. The architecture document keeps the
       plan's words.
     - The probe's order of events (``doc/unit_cell.rst``).
   * - LM-6
     - The latches have no reset, so a cell can pulse once after power-up
       before the first code is loaded.
     - minor
     - ss 27 C: a 3.47 V pulse at 1.6 ns with EN and MODE low.
     - Not fixed. Every bench loads a code in cycle 0 and checks only the
       cycles after it.
     - The MODE and EN timing sweep's cycle 0 at ss (``doc/unit_cell.rst``).
   * - LM-7
     - OMP_NUM_THREADS=1 does not keep ngspice 45 to one thread.
     - minor
     - A study run used 171 % of a core.
     - The probe sets ``num_threads=1`` in its control block, as the
       package's own runs do in ``.spiceinit``.
     - ``doc/mode_change_probe.py``.
   * - LM-8
     - With MODE2B moving early in the low phase, the Z pulse of the last
       VDD-mode cycle before VDD2 mode was cut short, so MP3 was still on
       when MN1 turned on.
     - blocker
     - The falling gap of cycle 3 read -970 ps at ss on the extracted cell
       (``signoff run`` of commit 3a415ba, stopped in its mismatch runs), and
       -788 ps at ss on the schematic.
     - ZLN = NOT((MODE2B OR ZLN_B) AND GB) holds a started Z pulse to the end
       of its low phase, and the Z chain's middle stage is a NAND with GWH,
       so Z falls two gates after MPH turns on. MPH and MNZ are then both on
       for 240 to 340 ps at each change to VDD2 mode, a current from VDD2
       into DVDD. Taking MLB instead of GWH removed that overlap but slowed
       MD, so that W and GP3 were late again; it was not kept.
     - The gap figures of every cycle in the switching bench (gap_fall_3 is
       that edge). The overlap was seen in study runs only.
