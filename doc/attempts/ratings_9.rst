Ratings, attempt 9: the routed sequencer's own cells in the co-simulation
=========================================================================

Change
  The stand-in cells of the co-simulation were replaced with the routed sequencer's own port
  cells, clock roots and clock gates with their extracted wire (flow/config.mk, 6_final.v and
  6_final.spef), and the top adds 20 fF of estimated wire to each sequencer output. The pump
  bench's window moved to 5 to 6 us.

Run
  CI run of commit 541b513: the sequence bench (benches/sequence.sp) in ``signoff run
  signoff/boapump.toml`` at tt, ss and ff, extracted core, every other block on its schematic.

Figures
  ======  ==========================  ===================
  corner  peak forward voltage (V)    rating margin (V)
  ======  ==========================  ===================
  tt      0.167                       0.030
  ss      0.229                       0.021
  ff      0.182                       -0.122
  ======  ==========================  ===================

Result
  The ratings row (at least 0 V) was met at tt and ss and missed at ff. The routed kit cells are
  lighter and drive lighter nets, so their own edges overshoot further: the worst item at ff was
  MAINB's nor2b_1 clock gate (-0.122 V), and at tt the RSTB input buffer (0.030 V). Attempt 8's
  -0.069 V stays the best figure.

Source
  Written from the attempt table and the notes of doc/design_notes.rst (Attempts on the forward
  voltage and rating rows). The run's own output is not committed.
