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
