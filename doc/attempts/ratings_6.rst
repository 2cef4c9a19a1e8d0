Ratings, attempt 6: second bulk booster on the extracted core
=============================================================

Change
  The first booster, with its nFETs in a deep n-well and a switched p-well under MT, was replaced
  by the second booster, whose switches are natives in the grounded substrate (doc/design_notes.rst,
  Second bulk booster). The whole circuit ran on the extracted core, with every other block on its
  schematic.

Run
  Design run seq6: the sequence bench (benches/sequence.sp) through ``signoff sim``, one corner a
  run, extracted core. tt was not run.

Figures
  ======  ==========================  ===================
  corner  peak forward voltage (V)    rating margin (V)
  ======  ==========================  ===================
  ss      0.229                       -0.022
  ff      0.174                       -0.187
  ======  ==========================  ===================

Result
  The ratings row (at least 0 V) was missed at ss and ff. In this run BLOCK's edge and the
  flipping latch drove the level shifters' inputs BSBI and HSHI 0.27 V below VSS at ss and 0.19 V
  beyond the rails at ff (doc/design_notes.rst, Shifter input stages kicked beyond the rails),
  which the next attempts addressed.

Source
  Written from the attempt table and the notes of doc/design_notes.rst (Attempts on the forward
  voltage and rating rows). The run's own output is not committed.
