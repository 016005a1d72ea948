Changes to the plan
===================

The plan of the SCPA unit cell stands as written in its architecture document,
except for the points below. They come from a second reading of the plan (the
cases of the issue "Cases from a second review of the plan") and from drawing
the bottom-plate switch. The changes were given, with the specification alone,
to a reviewer who worked concrete cases through each of them, as was done for
the plan. The findings are rows R3-1 to R3-10 of ``doc/design_review.rst``, and
the fixes they call for apply to the drive path, which is not drawn yet.

Well switch of rail W
---------------------

The well switch is two pfet_g5v0d10v5 devices with their drains on W.

========  ======  ======  ======  =========================  ============
Device    Drain   Source  Body    Well                       Gate
========  ======  ======  ======  =========================  ============
MWV       W       VDD     W       W well, with MP3           GWV
MWH       W       VDD2    VDD2    VDD2 well, with MP1        GWH
========  ======  ======  ======  =========================  ============

MWH cannot share the W well, because its source at VDD2 would forward-bias
into a well at VDD in VDD mode. GWV and GWH are complementary and swing from
VSS to VDD2: in VDD mode GWV is low and GWH high, in VDD2 mode the reverse.
The drive path takes them from the MODE level shifter, so they change only
while the plate is held at ground. Until the drive path exists, the switch
cell brings both gates out as ports.

Mode and enable latch
---------------------

A single latch that is transparent while the pull-down gate is asserted opens
for the whole low phase and, in a disabled cell, for every phase. Two latches
in series replace it.

1. The first latch is transparent while CLK is high and holds while CLK is low.
2. The second latch is transparent only while CLK is low and the replica of the
   pull-down gate is asserted.

A code that arrives during a low phase now waits in the first latch. It passes
the second latch at the start of the next low phase, once MN1 holds the plate
at ground, and the MN3 gate driver, the well switch and the MODE select then
have that low phase, less the pull-down chain delay, to settle. A disabled cell
keeps its pull-down asserted, but its second latch still opens only while CLK
is low, so an EN that rises during a high phase gives a full first pulse in
the next high phase rather than a short one at once.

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
