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
     - Partly: the bare-switch bench prints energy_vdd2, qg_mn1 and qg_mp1
       at tt, ss and ff after extraction. Not covered yet for the whole cell:
       the diagnostic energy deck comes with the drive path and the sizing
       study after it.
   * - DR-2
     - With MP3's well at VDD2 the VDD-mode rise cannot be met at ss.
     - blocker
     - ss, 124 fF: rise_vdd 548 ps at 100/100 um and 413 ps at 150/150 um.
     - MP3 sits on rail W with its own well and well switch. Sizing uses the
       corner's MIM capacitance and finger-derived junction areas.
     - The bare-switch bench (rise_vdd, fall_vdd, rise_vdd2, fall_vdd2 at
       three corners on the extracted switch and capacitor). The unit cell's
       four rise and fall rows follow with the drive path.
   * - DR-3
     - Identical gate drive leaves the rising-edge mode skew at 32 to 92 ps.
     - blocker
     - 12/28/140 um, W in VDD mode: half-swing delay 115 against 193 ps at ss
       with 50 ps ramps.
     - A MODE-selected delay in the VDD2 branch, set by sizing from all three
       corners.
     - Not covered yet: skew_rise and skew_fall come with the drive path and
       the switching bench, the mismatch samples after it.
   * - DR-4
     - The skew offset and the non-overlap spread squeeze the gap window.
     - major
     - A 30 ps gap at ff becomes about 73 ps at ss, and a 24 to 55 ps offset
       takes the VDD2-mode gap to 97 to 128 ps against 120 ps.
     - The sizing record budgets gap and skew together per corner, edge and
       mode, and both shifters make the same transition at each plate edge.
     - Not covered yet: every gap printed by the switching bench, which comes
       with the drive path.
   * - DR-5
     - The stress measures miss a swapped device and void every planted
       layout fault.
     - blocker
     - A level-shifter PMOS swapped to pfet_01v8 stays in a stress_mv list
       built from the sizing record.
     - Stress is a command bench that classifies devices by model in the
       netlist it is handed. Other benches probe only labelled nets.
     - Not covered yet: the stress command and its unit test with one swapped
       device come with the stress bench. The switch already labels its inner
       nets X and W in the top cell.
   * - DR-6
     - ivdd_high at a DC point behind a closed latch reads an undefined state.
     - major
     - EN = MODE = 1 with CLK held high, latch storing EN low: the well fault
       reads picoamps and passes.
     - ivdd_high is taken in a transient after the latch is loaded, and the
       own row plate_static needs PLATE at 0.95 of VDD2 there.
     - Not covered yet: the static bench and its test with EN held low come
       with the stress and static benches.
   * - DR-7
     - A CLK-low latch lets a MODE change reach the switch while the plate is
       still high.
     - major
     - MODE falls during a high phase, reaches MN3's gate in about 290 ps
       while MP1 is released only after about 350 ps.
     - The latch is transparent only while the pull-down gate replica is
       asserted. See also R2-1 and R2-2, which change this again.
     - Not covered yet: the MODE and EN sweep at ss and ff and the own row
       backflow come with the drive path.
   * - DR-8
     - The floating plate is kicked past the rails and forward-biases
       junctions, and no figure looks.
     - major
     - VDD mode, falling edge, MP3's gate swinging to VDD2: the plate peaks
       at 2.41 to 2.58 V against a well at 1.65 V.
     - MP3's gate swings from VSS to VDD in VDD mode. The own row
       forward_bias holds every junction to 0.3 V, and W follows the higher
       of PLATE and VDD if that fails.
     - Partly: the bare-switch bench prints plate_over_vdd and
       plate_under_vss at three corners with ideal 50 ps ramps. The binding
       forward_bias row comes with the stress bench.
   * - DR-9
     - The planned non-overlap fault cannot fail the energy row.
     - major
     - Removing only the feedback delay leaves 15 to 45 ps of gap, so the
       crowbar adds only 0.05 to 0.15 pJ.
     - The fault bypasses the whole generator. Its energy entry stays listed
       as a miss while the energy row is unmet.
     - Not covered yet: the fault comes with the stress and static benches.
   * - DR-10
     - The shared pull-up chain toggles the MP3 branch in VDD2 mode.
     - major
     - At 200 um, MP3's last stage input costs about 0.75 pJ per VDD2 cycle.
     - MODE selects the branch ahead of its taper.
     - Not covered yet: the diagnostic energy deck comes with the drive path.
   * - DR-11
     - The CI time budgets contradicted the run count.
     - major
     - About 126 switching runs at 30 s exceed a 30 min budget on 2 cores.
     - CI starts from committed sizing records. One run is budgeted at 25 s,
       signoff run at 45 min and .ci/run at 55 min on 2 cores.
     - ``signoff run`` and ``.ci/run`` timed under ``taskset -c 0,1`` for each
       closing note, with the run count from the report.
   * - DR-12
     - EN low does not act while CLK is parked high.
     - minor
     - With the carrier parked high the latch never opens.
     - An idle carrier parks CLK low, and the datasheet says so.
     - Not covered yet: the static bench's leakage state (CLK low) and the
       datasheet.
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
     - Own rows switch_idle_under_vss, switch_vdd_cell_under_vss and
       switch_vdd_cell_over_w on the extracted switch at three corners. The
       first two are unmet and on ``signoff/pending``.
   * - R2-4
     - Array efficiency needs the VDD-mode energy, which no bench measured.
     - major
     - The array model would take the VDD2-mode overhead, or the VDD2 total
       less the VDD load, for cells in VDD mode.
     - energy_vdd over a steady VDD-mode cycle, and a per-mode overhead in
       the array model.
     - Partly: switch_bare prints energy_vdd. The switching bench and the
       array model come later.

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
     - Not covered yet: a steady VDD-mode stress run with the drawn well
       switch, taking the minimum of W, comes with the drive path. The bare
       switch has ideal gate sources, so it cannot show this.
   * - R3-2
     - W rises above VDD2 and forward-biases MWH's drain.
     - major
     - Steady VDD2 mode at 3.63 V: each plate rise couples into W through
       MP3's drain junction and gate overlap, and W rises 0.51 V over VDD2
       at ss.
     - Local capacitance on W, or a well for MWH that follows the higher of
       W and VDD2.
     - Not covered yet: the stress bench's junction list must include W
       against VDD2.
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
     - Not covered yet: the static bench.
   * - R3-6
     - The first-cut MN1 leaves the idle plate below VSS.
     - major
     - Idle cell, top plate falling 3.40 V: -0.59 V at ff with a 60 ps ramp
       for 12 um, -0.34 V for 24 um and -0.22 V for 36 um.
     - The idle displacement current becomes a constraint of the first-cut
       sizing, and its energy cost is booked in the sizing study.
     - Own row switch_idle_under_vss, the same case as R2-3.
   * - R3-7
     - The top-plate waveform of the new stress runs is under-specified.
     - minor
     - The dip depends on the edge rate (-0.59 V at 60 ps against -0.41 V at
       100 ps, both at ff).
     - The top plate is a 15/16 copy of the corner's own VDD2-mode plate, at
       VDD2 of 3.63 V in the stress bench, for the idle cell in both MODE
       states and the VDD-mode cell with its edges 40 ps early and late.
     - Partly: switch_idle and switch_vdd_cell use the corner's own plate at
       nominal VDD2. The rest comes with the stress bench.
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
