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
They come from the MODE level shifter, so they change only while the plate is
held at ground.

In VDD mode W is tied to DVDD, not to VDD. At a change from VDD2 to VDD mode
W falls by 1.65 V, and its charge (the W well, MP3's junctions and the well
switch drains) would flow into VDD and fail the backflow row. Review row R3-4
proposed to discharge W to VSS first, but X sits between VDD minus a threshold
and VDD at that moment, so W at VSS would forward-bias MP3's source junction by
most of a volt. With MWV on DVDD, VDD feeds only MN3, so the charge that leaves
the cell into VDD is the plate's alone. DVDD and VDD are both at the VDD level
in every corner. MWV and MWH are 20 um each, where the first cut had 4 um,
because W carries the plate's coupling through MP3's drain junction at every
edge.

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
MPH       pfet_g5v0d10v5  GP3     MB      VDD2    holds GP3 at VDD2 in VDD2 mode
========  ==============  ======  ======  ======  =====================================

MNZ is an NMOS with its gate at VDD2, so it pulls GP3 all the way to DVDD and
never conducts when GP3 sits at VDD2 in VDD2 mode. Y and Z must not be high
together, or DVDD shorts to VSS through MNZ and MNY. Z therefore has its own
phase signal, ZLN = NAND(GB, MODE2B), which is low while CLK is low in VDD mode.
At the plate's rising edge Z falls with the pull-down request, a whole gap
before Y rises. At the falling edge Z rises one stage after Y falls, because
its chain has one stage more. This needs a third level shifter.

Drive path as designed
----------------------

The logic runs from DVDD on nfet_01v8 and pfet_01v8. GB = NAND(CLK, EN2) is
low while the cell is enabled and CLK is high. The non-overlap generator is a
NAND and a NOR with a delay inverter in each feedback path:

- PDN = NAND(GB, PUI), where PUI is PU inverted (low: pull-down on);
- PU = NOR(GB, PDI), where PDI is PDN inverted (high: pull-up on).

Four identical level shifters follow, each a cross-coupled pfet_g5v0d10v5 pair
over an nfet_g5v0d10v5 input pair, its input inverter on DVDD and its output
following its input: LSD from PDN, LSU from PU, LSZ from ZLN and LSM from
MODE2. PDN, PU and ZLN all rise at the plate's rising edge and fall at its
falling edge, so the three timing shifters make the same transition at each
edge (finding DR-4). A shifter's falling output is pulled down by its NMOS and
is about twice as fast as its rising output, so the fast edge serves the
falling plate edge, where the pull-down must return early in the low phase for
the second latch to open (below). The plate's high time is therefore shorter
than CLK's by the difference of the two shifter edges.

Each chain starts with a two- or three-input NAND, so that all chains have the
same gates and track each other over the corners.

========  ====================================================  ===========
Chain     Stages                                                Drives
========  ====================================================  ===========
Pull-down NAND(LSD, VDD2), inverter, inverter                   GN1 (MN1)
VDD2      NAND(LSU, M, VDD2), inverter, inverter                GP1 (MP1)
VDD       NAND(LSU, MB), inverter                               Y (MNY)
Z         NAND(LSZ, VDD2), inverter, inverter                   Z (MNZ)
========  ====================================================  ===========

The MODE select is the NAND at the head of the VDD2 and VDD chains (finding
DR-10): in VDD2 mode the VDD chain holds Y low and in VDD mode the VDD2 chain
holds GP1 high, so the other branch does not toggle. The Z chain is gated in
the logic by ZLN. The offset of finding DR-3 is the third, series NMOS of the
VDD2 chain's NAND, whose input is tied to VDD2. It slows only the falling edge
of that NAND, which turns MP1 on, and leaves the turn-off edge as it is, so the
offset adds to the VDD2-mode rising gap but not to the falling one. Its value
is the width of that NAND's NMOS devices. A second NAND on LSZ is a dummy that
gives the Z shifter the same load as the U shifter.

LSM drives MB and M through two inverters, and GWV and GWH through two more.
The MN3 gate driver is an inverter between VDD2 and DVDD with its input on M,
so GN3 sits at VDD2 in VDD mode and at DVDD in VDD2 mode (finding RV-1).

Mode and enable latch
---------------------

A single latch that is transparent while the pull-down gate is asserted opens
for the whole low phase and, in a disabled cell, for every phase. Two latches
in series replace it.

1. The first latch is transparent while E1 = NOR(CLKB, E2D) is high, that is
   while CLK is high and the second latch is closed.
2. The second latch is transparent while E2 = NOR(CLK, PDN_L, E1D) is high,
   that is while CLK is low, the pull-down replica is asserted and the first
   latch is closed.

E1D and E2D are E1 and E2 after two inverters, so each latch opens only once
the other's transmission gate is fully off (finding R3-3).

PDN_L comes from a replica of the first stage of the pull-down chain, not of
its last stage, through a g5v0d10v5 inverter on DVDD (finding RV-2). The path
from CLK to GN1 takes about 0.9 ns at ss, so a replica at the end of the chain
would leave the second latch open for only about 0.1 ns before CLK rises. The
first stage leaves about 0.35 ns. A new code still reaches the switch only
after MN1 is on, because MODE2 then passes LSM and two inverters (about 0.6 ns
at ss) before M moves, while GN1 rises two stages (about 0.2 ns) after the
replica. The MODE and EN timing sweep checks this at ss and ff.

A code that arrives during a low phase waits in the first latch. It passes
the second latch in the next low phase, and the MN3 gate driver, the well
switch and the MODE select then have the rest of that low phase and the path
of the next rising edge to settle. A disabled cell keeps its pull-down
asserted, but its second latch still opens only while CLK is low, so an EN that
rises during a high phase gives a full first pulse in the next high phase
rather than a short one at once.

An idle carrier parks CLK low, so the first latch holds the last code. The
static bench therefore loads a code with one high phase and then the 2 ns low
phase before the 10 ns high phase in which ivdd_high is taken.

The switching and stress stimulus gains an EN rise during a high phase, with
MODE changing at the same time, and a MODE change 20 ps before the second latch
closes.

Load of the stress bench
------------------------

A grounded top plate is the worst case for the rise and fall rows but not for
forward bias. When the other cells of the array fall together, the common top
plate falls by up to 15/16 of VDD2, and an idle cell's MN1 must carry the
displacement current of its capacitor, so its plate is pulled below VSS. The
stress bench therefore adds runs with the top plate driven by the array's
waveform, for an idle cell and for a VDD-mode cell, at every corner, and holds
forward_bias to 0.3 V in them.

Until the stress bench exists, the bare-switch bench measures the idle case
with ideal drive and prints it as the own row ``switch_idle_under_vss``
(at most 0.3 V).

Energy in VDD mode
------------------

The switching bench also prints energy_vdd, the energy from all supplies over
one steady VDD-mode carrier cycle. The array model gives each switching cell
the overhead of its own mode, energy_vdd minus C VDD^2 or energy_vdd2 minus
C VDD2^2, where C is the cell's load at the corner.
