Changes to the plan
===================

The plan of the SCPA unit cell stands as written in its architecture document,
except for the points below. They come from a second reading of the plan (the
cases of the issue "Cases from a second review of the plan"), from drawing the
bottom-plate switch and from designing the drive path on the schematic models.
Each set of changes was given, with the specification alone, to a reviewer who
worked concrete cases through it, as was done for the plan. Their findings are
rows R3-1 to R3-10 (switch and latch changes) and R4-1 onwards (drive path) of
``doc/design_review.rst``.

Well switch of rail W
---------------------

The well switch is two pfet_g5v0d10v5 devices with their drains on W.

========  ======  ======  ======  =========================  ============
Device    Drain   Source  Body    Well                       Gate
========  ======  ======  ======  =========================  ============
MWV       W       DVDD    W       W well, with MP3           GWV
MWH       W       VDD2    VDD2    VDD2 well, with MP1        GWH
========  ======  ======  ======  =========================  ============

MWH cannot share the W well, because its source at VDD2 would forward-bias
into a well at VDD in VDD mode. GWV and GWH are complementary and swing from
VSS to VDD2: in VDD mode GWV is low and GWH high, in VDD2 mode the reverse.
They come from the MODE level shifter and change in the low phase, in the
order given under "Mode and enable latch".

In VDD mode W is tied to DVDD, not to VDD. At a change from VDD2 to VDD mode
W falls by 1.65 V, and its charge (the W well, MP3's junctions and the well
switch drains) would flow into VDD and fail the backflow row. Review row R3-4
proposed to discharge W to VSS first, but X sits between VDD minus a threshold
and VDD at that moment, so W at VSS would forward-bias MP3's source junction by
most of a volt. With MWV on DVDD, VDD feeds only MN3, so W's charge no longer
reaches VDD. DVDD and VDD are both at the VDD level in every corner. MWV and
MWH are scaled with the switch (24.3 um each in ``sizing/scpa_unit.tcl``),
where the first cut of the review had 4 um, because W carries the plate's
coupling through MP3's drain junction at every edge.

The plan expects X to float between VDD minus a threshold and VDD in VDD2
mode. The drawn cell does not hold that: the MODE and EN timing sweep (see
``doc/unit_cell.rst``) shows X at 2.0 to 2.4 V in VDD2 mode at ss, charged
from the plate through MP3 while MN3, with its gate at DVDD, blocks the way
back. At the change back to VDD mode MN3 turns on and returns that charge
into VDD, so the charge that leaves the cell into VDD is not the plate's
alone, and the backflow row is unmet. Keeping X at or below VDD in VDD2 mode
is left to the forward-bias and energy work that follows.

MP3's gate stage
----------------

Review row R3-1 showed that MP3's gate stage cannot run from W, because a well
switch cannot supply MP3's gate charge every cycle. The stage that drives GP3
(MP3's gate) has three devices instead.

========  ==============  ======  ======  ======  =====================================
Device    Model           Drain   Gate    Source  Role
========  ==============  ======  ======  ======  =====================================
MNY       nfet_g5v0d10v5  GP3     Y       VSS     pulls GP3 to VSS, MP3 on (VDD mode)
MNZ       nfet_g5v0d10v5  DVDD    Z       GP3     pulls GP3 up to DVDD, MP3 off (VDD mode)
MPH       pfet_g5v0d10v5  GP3     GWH     VDD2    holds GP3 at VDD2 in VDD2 mode
========  ==============  ======  ======  ======  =====================================

MNZ is an NMOS with its gate at VDD2, so it pulls GP3 all the way to DVDD and
never conducts when GP3 sits at VDD2 in VDD2 mode. Y and Z must not be high
together, or DVDD shorts to VSS through MNZ and MNY. Z therefore has its own
phase signal ZLN, which is low while CLK is low in VDD mode. ZLN =
NOT((MODE2B OR ZLN_B) AND GB), where ZLN_B is ZLN inverted (the Z shifter's
input inverter), so a Z pulse that has started runs to the end of its low
phase even when MODE2B falls during it. MODE2B is taken at the second
latch's storage node, which holds the inverse of MODE2, so that it moves two
inverters earlier (see "Mode and enable latch"). In the VDD2 domain the Z
chain's middle stage is a NAND with GWH, so Z stays low while MPH is on,
rises only once MPH is off, and falls two gates after MPH turns on. At the plate's rising edge Z falls with the pull-down request, a whole
gap before Y rises. At the falling edge Z rises at about the time Y falls, and
the two overlap (finding R4-4, still open). This needs a third level shifter.

Drive path as designed
----------------------

The logic runs from DVDD on nfet_01v8 and pfet_01v8. GB = NAND(EN2, CLK) is
low while the cell is enabled and CLK is high, and G is its inverse. The
non-overlap generator is a pair of NANDs with a delay inverter on the pull-up
side:

- PDN = NAND(GB, PUI), where PUI is PU inverted (low: pull-down on);
- PUN = NAND(G, PDN) and PU = NOT PUN (high: pull-up on).

At the rising edge PDN rises as soon as CLK does, and PU rises only once PDN
is high. At the falling edge PU falls first and PDN falls one inverter later.
Neither gate is a NOR, whose series pull-up would load GB with a wide PMOS.

Four identical level shifters follow, each a cross-coupled pfet_g5v0d10v5 pair
over an nfet_g5v0d10v5 input pair, its input inverter on DVDD and its output
following its input: LSD from PDN, LSU from PU, LSZ from ZLN and LSM from
MODE2. PDN, PU and ZLN all rise at the plate's rising edge and fall at its
falling edge, so the three timing shifters make the same transition at each
edge (finding DR-4). A shifter's falling output is pulled down by its NMOS and
is about twice as fast as its rising output, so the fast edge serves the
falling plate edge, where the pull-down must return early in the low phase.
The plate's high time is therefore shorter than CLK's by the difference of
the two shifter edges.

Each chain starts with a two- or three-input NAND, so that all chains have the
same gates and track each other over the corners.

=========  ====================================================  ===========
Chain      Stages                                                Drives
=========  ====================================================  ===========
Pull-down  NAND(VDD2, LSD), inverter, inverter                   GN1 (MN1)
VDD2       NAND(VDD2, M, LSU), inverter, inverter                GP1 (MP1)
VDD        NAND(MB, LSU), inverter                               Y (MNY)
Z          NAND(VDD2, LSZ), NAND(GWH, Z1), inverter              Z (MNZ)
=========  ====================================================  ===========

The switching input of every NAND is the one nearest its output, so that the
stack node below it does not float with a static input off. The MODE select
is the NAND at the head of the VDD2 and VDD chains (finding DR-10): in VDD2
mode the VDD chain holds Y low and in VDD mode the VDD2 chain holds GP1 high,
so the other branch does not toggle. The Z chain is gated in the logic by
ZLN and in the VDD2 domain by GWH (see "MP3's gate stage"). The offset of finding DR-3 is the third, series NMOS of
the VDD2 chain's NAND, whose input is tied to VDD2. It slows only the falling
edge of that NAND, which turns MP1 on, and leaves the turn-off edge as it is,
so the offset adds to the VDD2-mode rising gap but not to the falling one.
Its value is the width of that NAND's NMOS devices. A second NAND on LSZ is a
dummy that gives the Z shifter the same load as the U shifter.

LSM drives MB and M through two inverters. The MN3 gate driver is an inverter
between VDD2 and DVDD whose input MG is an inverter of MB of its own, so GN3 sits
at VDD2 in VDD mode and at DVDD in VDD2 mode (finding RV-1), and its large
gate load does not slow M. The well switch and MPH switch on late and off
early: GWH = NAND(M, MD) and GWV = NAND(MB, MBD), where MD and MBD are M and MB
after two inverters. At a change to VDD2 mode MWV opens at once while MWH and
MPH close only after the delay, so GN3 has a head start in falling before W
and GP3 rise. At a change to VDD mode MWH and MPH open at once and MWV closes
after the delay. MPH's gate is GWH.

Mode and enable latch
---------------------

A single latch that is transparent while the pull-down gate is asserted opens
for the whole low phase and, in a disabled cell, for every phase. Two latches
in series replace it.

1. The first latch is transparent while E1 = NOR(E2D, CLKB) is high, that is
   while CLK is high and the second latch is closed.
2. The second latch is transparent while E2 = NOR(E1, CLK) is high, that is
   while CLK is low and the first latch's enable has fallen.

E2D is E2 after two inverters, so the first latch opens only once the second
latch's transmission gate is fully off (finding R3-3). The second latch opens
as soon as E1 has fallen, one inverter before E1B closes the first latch's
PMOS gate; the first latch's input is a code that was set up in the high
phase, so the second latch takes that code whichever of the two gates lets go
last.

The plan takes the second latch's enable from a replica of MN1's gate. In the
drawn cell the path from CLK to GN1 takes 1.2 to 1.6 ns, longer than the
1.25 ns half period at ss, so a replica at any point after the level shifter
leaves no window before CLK rises, and EN2 must be settled before CLK rises
because GB = NAND(EN2, CLK). The first drawn cell opened the second latch on
PDN, the pull-down request, as well, about 0.9 ns after CLK fell at ss
125 C and later on a cooler slow wafer. That left it a few hundred
picoseconds at ss below 85 C, too short to overwrite the held code, and it
started the MODE change so late that W and GP3 were still moving when the
first pulse of the new mode began.

Now the second latch opens 0.28 to 0.39 ns after CLK falls and stays open
to CLK's rise, and its enables are two to three times the least size. The
latches' clocked feedback is 1.4 um and the first latches' outputs are
twice as wide, so that a first latch whose input moved as it closed has
settled before the second latch passes its code (review row LM-4). The MODE
change then runs inside the low phase in this order, at tt, ss and ff from
-40 to 125 C:

- The pull-up request falls first (LSU), then MB and M move. The VDD2 and
  VDD chains are NANDs with LSU, so a mode signal that moves after LSU has
  fallen cannot turn a pull-up on.
- At a change to VDD mode GWH rises (MWH and MPH off) while the last
  VDD2-mode plate falls, Z rises once the plate is low and pulls GP3 from
  VDD2 to DVDD, and GWV falls (MWV on, W to DVDD) after the MBD delay,
  once the plate is low. GP3 at DVDD keeps MP3 off while the plate is
  below DVDD plus a threshold, and W only falls once the plate is low.
- At a change to VDD2 mode MWV opens at once, and MWH and MPH close after
  the MD delay, once the last VDD-mode plate is low. The last VDD-mode Z
  pulse runs until MPH takes GP3 (review row LM-8). W above VDD is always
  safe.
- W and GP3 reach the new mode's level before the first pulse of the new
  mode rises.

This is a timing order, not an interlock. The figures of the order, corner
by corner, are in ``doc/unit_cell.rst`` with the runs that made them.

An idle carrier parks CLK low, so the first latch holds the last code. The
static bench therefore loads a code with one high phase and then the 2 ns low
phase before the 10 ns high phase in which ivdd_high is taken.

The MODE and EN timing sweep (``craftdrive sweep``) places an EN rise during
a high phase with MODE changing at the same time, a MODE change 20 ps before
the second latch closes and one 20 ps before the first latch closes (review
row R5-8), beside the placements around the CLK edges. The stress stimulus
is to take the same cases.

Load of the stress bench
------------------------

A grounded top plate is the worst case for the rise and fall rows but not for
forward bias. When the other cells of the array fall together, the common top
plate falls by up to 15/16 of VDD2, and an idle cell's MN1 must carry the
displacement current of its capacitor, so its plate is pulled below VSS. The
stress bench therefore adds runs with the top plate driven by the array's
waveform, for an idle cell and for a VDD-mode cell, at every corner, and holds
forward_bias to 0.3 V in them.

The stress bench (``doc/stress_and_static.rst``) does this on the whole cell:
its idle and VDD-mode copies sit under a top plate that follows 15/16 of a
switching copy's plate. The bare-switch benches that held these cases with
ideal gate ramps before the cell existed are gone.

Energy in VDD mode
------------------

The switching bench also prints energy_vdd, the energy from all supplies over
one steady VDD-mode carrier cycle. The array model gives each switching cell
the overhead of its own mode, energy_vdd minus C VDD^2 or energy_vdd2 minus
C VDD2^2, where C is the cell's load at the corner.

Sizing as built
---------------

``craftdrive size`` follows the plan's three steps (sweeps, first cut,
bounded refinement) with these departures. The reviewer's findings on them
are rows R6-1 to R6-8 of ``doc/design_review.rst``.

* The schematic decks of the refinement carry the wiring of every signal net,
  not the plate's alone. Each net gets a capacitor to VSS equal to the sum of
  the extracted capacitors on that net in the named sign-off run, a coupling
  capacitor counted in full on both of its nets. The plate's share is scaled
  with the switch width on the plate. With the plate's wiring alone the
  extracted gaps were 1.5 to 6 times the schematic ones, because the wiring of
  the 1.8 V non-overlap loop adds about 100 ps to its ordering at ss.
* The margin of a gap or a skew is not a ratio on the row. A gap and a skew
  are differences of two edge times, and a ratio on the difference can be
  wrong either way (a 13 ps schematic skew read 71 ps after extraction). The
  margins file keeps a ratio for each edge's delay from its CLK edge (the
  trigger and target of every gap, and the four CLK-to-plate delays), and the
  refinement forms the gaps and skews from the scaled delays. The other rows
  keep a ratio each.
* The drive chains of MN1 and MP1 keep the three stages that are drawn
  (select gate, middle and last stage). The first cut computes the taper of
  that count from the gate's charge and its net's wiring, and the stage count
  is not a free output.
* The non-overlap delay and the MODE offset are computed by the first cut as
  targets with their reasons, but no separate delay element is drawn for
  either. The refinement sets them through the sizes it moves: the four gates
  of the non-overlap loop as one group, the MODE path from the second latch to
  the select gates and the well switch as another, and for each switch gate
  the devices that make its on-going edge and those that make its off-going
  edge. The MODE-selected delay of the VDD2 branch stays the select NAND of
  the VDD2 chain, whose on-going devices form one of these groups.
* MN3 stays as wide as MP3. Drawn three times as wide it lifts the pair's
  current by only 1.24 at ss and raises the charge into VDD at the change
  back to VDD mode from 360 to 544 fC.
* The refinement is a steepest-descent pattern search. Each pass runs every
  neighbouring design at ss in parallel, ranks them there, and runs the
  three best, and one design that takes every move that ranked better than
  the present design, at tt and ff too. A move is taken on the sum over the
  three corners of each row's excess over its limit (as a share of the
  limit): a design that meets every row beats one that does not, and among
  those that meet the lower energy_vdd2 at ss wins. While no design meets,
  the excess and the energy are weighed together, 0.02 of excess per pJ, so
  that the search does not buy a small cut in excess with a large rise in
  energy. Without it, a search on the schematic went from 20.9 to 38.1 pJ
  predicted at ss while its summed excess fell from 2.44 to 1.48 (runs 94
  to 342 of that search, whose log is not kept). energy_vdd2 is the objective and never a constraint,
  because its row is out of reach (Budgets). A run whose bench could not
  measure ranks last.
* When no design meets, the command still writes the record of the best one,
  with the rows it misses in its second line, and then fails naming each of
  them, so that the design can be drawn and extracted for the next margins.

Floorplan as built
------------------

The unit cell is drawn as the plan's "Floorplan" describes, with the first
drive path, switch and widths unchanged, and with these departures. The
figures are from extractions of the drawn cell with ``signoff extract`` and
runs of the switching bench's tt deck on them, one thread. A reviewer's
findings on the cell as first drawn are rows CF-1 to CF-8 of
``doc/design_review.rst``, and the points below include their fixes.

* Finger width is set by gate resistance, as the plan asks, but Magic's
  extraction does not bear out the plan's study that 3.5 to 20 um fingers
  move the switch's edges by at most 4 %. The extraction lumps each finger's
  gate at the far side of about half its poly: a g5v0d10v5 finger of w um
  carries about 82 + 48.7 w ohm (three fingers of 17.8 um read 317 ohm in
  parallel, twelve of 4.5 um 25 ohm). With every switch finger at 20 um the
  whole cell's plate edges at tt came out 13 to 29 % slower than at 10 um
  (rise_vdd 157 to 178 ps, fall_vdd 119 to 154 ps, rise_vdd2 185 to 212 ps,
  fall_vdd2 153 to 188 ps), and the run was no shorter. The largest fingers
  are 4 um (1.8 V), 8 um (drivers) and 10 um (switch), set again in the
  committed record by ``craftdrive fingers`` with the widths kept to the 10 nm
  finger grid. The cell had 369 transistors then, and has 395 since the
  latches, their enables and the mode path were widened (floorplan bench of
  the sign-off run of commit 655229c), against the budget of 300.
* The switch is one row along the bottom edge, in the order MN3, MP3 and MWV
  in the W well, MWH and MP1 in a VDD2 well, MN1. MN3 and MP3 are one row of
  26 fingers each (21 um by 10 um), not folded, because at 10 um fingers they
  are already about square. X joins MN3's and MP3's source straps on metal3
  next to each other. PLATE runs on metal3 across the high drain straps of MP3,
  MP1 and MN1 (the others' drain straps sit low, so it crosses no other
  drain) and drops to the bottom edge between MP1 and MN1. Every gate bar
  faces up, and each gate leaves through the top edge into the drivers'
  channel on metal4.
* The gates sit in four bands over the switch, each an NMOS row, a channel
  and a PMOS row: the last stages, in the switch's order so that each lies
  over the fingers it drives; the shifters, select gates and mode signals;
  the 1.8 V clock and non-overlap gates; the latches and enables. A 1.8 V
  band meets a g5v0d10v5 band on its NMOS side, 2.5 um from the VDD2 well.
* A stub of one row that faced a stub of another net from the other row
  would order their tracks, and such orders can close cycles. Each gate and
  drain stub may stand anywhere along its gate bar or drain strap, so every
  device takes the first place along its row where none of its stubs faces
  another net's stub. The channels then route without cycles, in as many
  tracks as their densest point needs.
* Supplies: every row has a metal1 rail over a tap strip, under a metal3
  strap that also covers the row's source buses, with a via stack every
  3.2 um and, for a device whose source is on its body, one on every source
  column reaching from its bus down to the rail. Metal4 straps 1.2 um wide
  cross the whole cell every 12 um in turn VSS, VDD2 and DVDD, and one of
  each lands on the switch's supply pads, where the port labels stand. A
  supply that a channel needs takes a track across every strap of its own,
  and a drain on a supply (GP3's pull-up on DVDD) gets two stubs, each with
  its own via, to keep each cut within the kit's current limit. VDD runs on
  a metal5 rail across the cell over the switch. Rails, straps, the p-tap
  strips and the band wells reach both cell edges, so two cells abut with no
  violation of either DRC deck; the W well keeps well inside.
* The rail budget (5 ohm from each supply port to the sources of the last
  stages and the switch, all sources of a device tied) is measured as the
  plan defines it, from the port to the device terminals of the extracted
  netlist, and that includes the device's own contacts. The kit extracts
  585 ohm for each contact cut to p diffusion and 185 ohm to n diffusion, so
  a PMOS source with fewer than about 120 cuts (about 80 um of width) is
  over 5 ohm on its own. In the last stages most of each figure lies inside
  the device, and the supply network's share is under 4 ohm on VSS and VDD2
  (``doc/floorplan.rst``).
* The area budget of 1.8 times the device-footprint floor is measured
  against a floor that ``craftdrive::floor`` computes from the record (each
  device at the kit's least source, drain, poly and diffusion spacing, and a
  well enclosure and a tap for each well).
