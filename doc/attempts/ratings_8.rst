Ratings, attempt 8: signal spines of the drawn core 2 um apart
==============================================================

Change
  On top of attempt 7 (shifter outputs from 0 to VBULK, 1/2 um shifter input stages, input
  buffers with their routed load, design run seq8), the BLOCK and HOLD spines of the
  drawn core were moved 2 um from the shifter inputs BSBI and HSHI. Their coupling in the
  extraction fell from 9.2 and 9.6 fF to 7.4 and 7.7 fF (doc/design_notes.rst, Layout).

Run
  CI run of commit c184b50: the sequence bench (benches/sequence.sp) in ``signoff run
  signoff/boapump.toml`` at tt, ss and ff, extracted core, every other block on its schematic,
  the sequencer co-simulated with stand-in port cells.

Figures
  ======  ==========================  ===================
  corner  peak forward voltage (V)    rating margin (V)
  ======  ==========================  ===================
  tt      0.161                       0.078
  ss      0.229                       0.022
  ff      0.174                       -0.069
  ======  ==========================  ===================

Result
  The ratings row (at least 0 V) was met at tt and ss and missed at ff by 69 mV, the best figure
  of the row. At ff every 1.8 V node with a fast edge overshoots the 1.98 V supply that is also
  its rating.

Source
  Written from the attempt table and the notes of doc/design_notes.rst (Attempts on the forward
  voltage and rating rows). The run's own output is not committed.
