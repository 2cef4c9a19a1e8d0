Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure here is
from a simulation made while designing with ``signoff sim``, one bench at one corner, not from the
CI run. The entries of the first whole circuit are on the schematic: those under Benches and
Pump core come from the sequence and pump benches at tt (the supply collapse entry at ss), those
under First bulk booster from its block bench and the sequence bench at tt, the power-good
entries from the detector bench, and the sequencer entries from a co-simulation walk deck and the
Icarus testbench. Entries marked "repair" belong to the review of the first whole circuit (cases
L1 to L8 and M1 to M5 of doc/design_review.rst). Each names its design run (a ``signoff sim``
output folder under build/work, not committed) and its view: runs seq_l1, seq2, seq3 and the
block benches used the schematic of every block, and runs from seq6 and pump_ext on used the
extracted core with every other block on its schematic.

Benches
-------

Figure read as zero
  A control-block measure named ``vout`` made ``v(vout)`` read the measure's vector instead of
  the node, so the ripple came out as exactly 0 V. The benches now call the output node
  ``cathode``, after the photodiode terminal it drives.

Bench clock ran at picosecond edges
  The clock came from a kit gate straight through 50 ohm into a light load, so its edges were
  a few picoseconds long and the Miller kick drove the supervisor's clock inverter 0.67 V
  below VSS. A buf_16 now drives the 50 ohm into 5 pF of line capacitance, which gives the
  specified edges of about 1 ns. A first try with an and2_2 into 10 pF gave only a 0.66 V swing,
  and the pump never started.

Junctions judged while the supply collapses
  Ramping VDD down to reach the second power-up left every floating node of the 1.8 V logic
  above its falling n-well, and forward bias was reported there. The probes of the sequence
  bench judge every difference while VDD is within 90 % of its level, which spans every state
  of the sequence but not the collapse and the first part of each ramp, where the logic is
  held in reset.

Icarus shim aborted in the supply collapse
  At ss the sequence bench stopped with "time reversal in Icarus Shim VPI" at 14.6 us, where
  ngspice rejected a time step while the clock still toggled through the collapsing supply. A
  slower collapse (1 us instead of 0.5 us) did not help. The bench clock now stops from 14.3 us
  until the supply is back at 16 us, which also matches a link that loses its supply and clock
  together.

Run window that never opened
  The first run window of the sequence bench counted only the load stretches before 14.3 us once
  VOUT was within 2 % of its final value, and at ss VOUT never got there in time, so the script
  failed with "the run window never opens" (run seq_ss_final). The stretch from 19 us, where the
  final value is measured, is now part of the window. An empty window had first passed as a peak
  near -100 V, so the generator writes each window's open time and the script fails on zero.

Example run windows caught the ramp state
  Fixed windows from 3.5 and 13.0 us still held the ramp at tt, VOUT being 2.75 V and 1.74 V there
  with BLOCK high. The windows are the stretches at 200 uA with the clock running, counted only
  while VOUT is within 2 % of its final value.

Long figure lists cut short
  ``signoff sim`` prints only the first figures of a bench with many ("and 28 more"), so the
  crossing record takes the full list from the bench's own run log and checks it against that
  count. The test case of that log is named .txt, because the project's .gitignore drops ``*.log``.

Sequence bench left run at ss (repair, N7)
  At ss the 1 mA step at 4.5 us took VOUT to 0.16 V, and PGOOD returned only at 19.4 us, so the
  clock pause, the disable and the re-enable were not taken from run. The bench now steps the load
  at 5 us for 1.5 us, pauses the clock from 9.5 to 11.5 us, disables from 15 to 16 us and collapses
  the supply from 19.5 us, which at ss leaves about 0.8 to 1.2 us of run before each change, and
  prints PGOOD's level just before each. A first version at 31 us took 18.4 minutes of CPU at ss
  with ten other runs on the machine (run seq_ss, extracted core); at 26.5 us the runs at tt, ss and ff took 15.3
  to 15.8 minutes of wall time with about six others (fault check of run faults_a2).

Negative forward figures
  ``signoff sim`` fails a figure that meets a lone maximum only by being negative, and a reversed
  substrate junction prints a negative forward voltage. The booster bench lists those figures in
  ``as_printed``.

Pump core
---------

Middle node of the bulk switch above VBULK
  With the blocking switch ML4 on the VBULK side, the node between ML3 and ML4 charged to the
  peaks of BL while blocked and sat 0.45 V above VBULK during the load step. The blocking
  switch now sits on the BL side, so the middle node hangs from VBULK through ML3.

Level shifter latch kicked below VSS
  The full VBULK swing of one latch node coupled through the gate of the opposite pFET and
  drove the other node 0.46 V below VSS, forward-biasing the pull-down's drain. Each latch node
  now carries 20 fF of MIM capacitance.

VBULK lags a supply ramp
  With 4 um rest-tie pFETs VBULK trailed VDD by 0.38 V at the end of the supply ramp. The rest
  tie is now 20 um, sized for the 20 uA that CBULK draws from a 1.8 V/us ramp.

CD driver kicked below VSS
  The 1/3 um inverter on the bottom plate of CD could not hold it while MS and MD moved BND, so
  PHD went 0.82 V below VSS and the driver saw 2.6 V across. The CD stage now matches the CA
  stage (4/12 um).

Rest tie pulled VBULK below a stranded BL (repair, L1)
  After the clock pause the rest tie, gated by VOUT, pulled VBULK down to VOUT plus a threshold
  while BL stayed at 2.45 V on CL, 0.36 V forward. The pFET tie and its REST shifter are gone,
  and a 40 um native follower only lifts VBULK toward VDD. In run seq_l1 (sequence bench at tt,
  schematic) VBULK stayed at 2.71 V over a BL of 2.61 V through the pause.

Middle node kicked above VBULK (repair, M2)
  With VBULK blocked, the opposite node's rising edge coupled through the gate overlap of ML3
  into BLX, whose own capacitance is about 15 fF, and lifted it 0.26 V above VBULK, 0.39 V at a
  restart (run seq_l1 at tt, schematic). Each middle node now carries 100 fF of MIM to VBULK. In a
  rerun of the ss deck of the CI run of commit c184b50 (extracted core) BLX stays within 0.05 V of
  VBULK in every operating state.

Stranded BL slammed into VDD (repair, M3)
  The first main edge after a restart lifted BR and turned ML1 hard on while BL still sat at
  2.6 V from the pause, which pulled PHL 0.14 V below VSS (run seq_l1 at tt, schematic). Natives
  gated by HOLDH return BL and
  BR to VDD during the boost.

Shifter outputs floating in rest (repair, M4)
  With VBULK held a native threshold below VDD in rest, the native floors of BSC and HOLDH were in
  subthreshold, and HOLDH drifted above VBULK. On the extracted core the pump bench at tt, 1.62 V
  and -20 C stopped at 0.71 us with a time step too small (run pump_ext_tt). It ran once the coupling capacitor
  from VDD to HOLDH was removed in a scratch copy, and equally with a defined pull on HOLDH. The
  shifter outputs now swing from 0 to VBULK through a thick-oxide pull-down to VSS, and the run
  passes on the extracted core.

Shifter input stages kicked beyond the rails (repair, L6)
  On the extracted core the BLOCK wire couples 9 fF into BSBI, and the minimum input inverter let
  BLOCK's edge and the flipping latch drive BSBI and HSHI 0.27 V below VSS at ss and 0.19 V
  beyond the rails at ff (run seq6, extracted core). The input stages are 1/2 um, which left
  0.10 V at ff (run seq8), and each output now carries 20 fF of MIM (0.084 V at ff, run seq9).

Core drawn
  The core is drawn by layout/pump_core.tcl and signed off in signoff/boapump_core.toml. The
  estimated wire loads of ip/pump_core.spice failed LVS, being ideal elements that can't be
  drawn, and are removed now that the whole circuit runs on the extracted core.

Layout
------

These come from ``make layout``, ``signoff extract`` and ``signoff run signoff/boapump_core.toml
--only drc,lvs`` while drawing.

Helpers hid Magic commands
  Procedures named ``snap`` and ``drop`` replaced Magic's own commands, and the kit's generator
  calls ``snap``, so generation failed with "wrong # args". They are now ``on_grid`` and
  ``drop_pin``.

Generator drew undersized contacts
  After ``units microns`` the generator read box sizes in the wrong unit and refused its mcon. The
  script keeps Magic's internal units and converts coordinates itself.

No room for a drop
  Where a device of the upper row stood over one of the lower row, the search for metal-3 drops
  ran out of columns. The upper row's narrow drops use even lanes and the lower row's odd ones,
  wide drops are placed first, and drops exactly one lane apart are no longer counted as clashing
  through rounding. Adding the 20 fF loads of BSBI and HSHI met the same limit twice, and HSHI's
  load is therefore a 5 x 2 um plate at the end of the logic row.

Metal near a MIM bottom plate
  capm.2b_a and capm.11 flagged a top-plate drop 0.5 um from the bottom plate. The top plate rises
  on metal 4 to 1.65 um past the plate edge before it drops.

Wide metal-2 spacing
  met2.3b flagged the 4.6 um straps of ML2 and MR2 at 0.265 um from the gates' metal 2. The straps
  end 0.1 um inside the contact rows, giving 0.315 um.

Port labels off bare metal
  Labels at the ends of tracks landed on via3 and were moved into space. Each label sits on bare
  metal 4 clear of vias.

Thick-oxide stages merged wells
  A thick-oxide stage among the 1.8 V drivers, tried in a scratch copy, merged the wells on either
  side of it (poly.13, nwell.8 and LVS errors). ``new_well`` goes on both sides of such devices,
  with 7.5 um between slots.

Stale cells read back
  Running the script over an old build/layout loaded the old pump_core.mag and drew on top of it.
  The script deletes its .mag files first.

Spines coupled into the shifter inputs
  The BLOCK and HOLD spines ran 0.5 um from BSBI and HSHI over the core's height, 9.2 and 9.6 fF
  of coupling in the extraction. Spines now keep 2 um apart, which leaves 7.4 and 7.7 fF, the rest
  being in the channels.

First bulk booster
------------------

The first booster, with its nFETs in a deep n-well and a switched p-well under MT, met the
failures below. The second booster, in the next section, replaced it, so its p-well, junction
diode, bleed resistor and body-select switches are gone.

Simulator stalls on the p-well junction
  With the kit's pw2dn diode (series resistance of a few picohms) or the pw2nd diode at full
  area between the p-well of MT and VBULK, ngspice's time step collapsed while the supply
  ramped, and a whole-circuit run of 5 us did not finish in 15 minutes. A p-well held only by
  junctions also floated before the clocks started. The junction is now a kit diode of token
  area with its capacitance as a plain 30 fF capacitor, so the probes still rate it, and a
  1 Mohm res_high_po bleeds the p-well to VSS. The pump bench then runs in about 35 s.

BND precharge costs BN swing
  Precharging BND from BN shares BN's charge with CD, so BN reaches only
  VDD (1 + CA/(CA + CD)). With CD at 1 pF that was 1.82 VDD, and with CD at 0.5 pF and MT at
  20 um about 1.88 VDD, short of the 2VDD less 0.1 V that the boost is budgeted to reach. Not
  fixed yet. A driver that lifts CD's bottom plate in two steps, or a BND precharge from its
  own pumped node, would recover the level.

Dead band of the body-select pair
  The cross-coupled body-select pair let MT's p-well follow BN only after BN moved by a
  threshold, so the BN junction was forward-biased by 0.37 to 0.56 V on AUX's falling edge. A
  clocked switch (MBF, gated by Y) ties the p-well to BN instead.

Cold start lifted the p-well
  With the cross-coupled pair, or a switch from the p-well to VBULK, the p-well rose above X, Y
  and BND at a cold start, 0.5 to 0.76 V forward. Small followers from BN now hold those nodes
  up as BN first rises.

Clocked p-wells of the MOS capacitors
  MOS capacitors in p-wells driven by clocks forward-biased against a VBULK still at VDD. They
  are pFET capacitors whose n-wells ride on their own top nodes.

Delay node kicked below VSS
  The 0.42/4 um pull-up that delays SLOW coupled AUXD's falling edge into it and drove it
  0.54 V below VSS. The pull-up is now 0.42/1 um into 20 fF of MIM capacitance.

Second bulk booster
-------------------

These come from the block bench (benches/blocks/booster.sp through benches/blocks.toml, schematic)
at tt, ss and ff, runs old_CORNER and oldgear_CORNER for the first booster and final_CORNER for the
second, and from the sequence bench at ss (runs seq_ss and seq_ss_final).

P-well above VBULK (repair, L2)
  MBF tied MT's p-well to BN, which reaches 3.4 V while VBULK is still near VDD, so the p-well
  sat 0.46 V (tt) and 0.39 V (ff) above its deep n-well. The booster's switches are now natives
  in the grounded substrate, so no p-well exists that could rise. The worst n+ node stays 0.68 V
  reverse at every corner.

BND precharge costs BN swing (repair, L3)
  Copying BN into a 0.5 pF CD each cycle held VBULK 0.30 V (tt), 0.27 V (ss) and 0.35 V (ff) short
  of 2VDD after ten cycles. CD is now 3 x 3 um and MT a 6/0.9 native. The shortfall is 0.089 V
  (tt), 0.074 V (ss) and 0.109 V (ff). The rest is the ten-cycle residue and BN's parasitics.

MP returned BN's charge as BN rose
  With BNB boosted until AUXB fell, MP conducted about 80 fC back to VDD on each rise of AUX at
  ff, about 15 mV of VBULK. The boost now ends with an RC-delayed copy of AUX, 11 to 17 ns after
  AUX falls.

PHD kicked below VSS (repair, L5)
  BND followed BN down through MS at the fall of AUX while PHD was held low, which drove PHD to
  -0.26 V (tt) and -0.29 V (ff). AUXD now lasts until AUX falls, and MV pulls BND down while PHD
  is still high. PHD's low is now -0.015 V, the driver's own edge.

PHA kicked above VDD (repair, L5)
  MS was still on when PHD rose, so CD's kick leaked into BN and lifted PHA to 2.195 V at ff. MS
  now turns off 7 to 14 ns after AUX rises, well before AUXD, and PHA's peak is the driver's own
  1.998 V at ff.

Booster logic beyond the rails
  The 1.8 V gates driving CX and CB were kicked by the boosted nodes, giving margins of -0.06 to
  -0.13 V at ff, and stacked thick pFETs floated up to 2.28 V. The logic is thick oxide with
  clock-fed pull-ups, and two 18 fF loads stop the sequencer's edges from kicking AUXENB
  (0.236 V) and AUXBB.

PHASE above VDD at a cold start
  X followed BN's first rise through a fast MGX and pushed PHASE to 2.35 V at ff. MGX is now
  0.42/2.

False overshoot from the trapezoidal rule
  At a 0.1 ns step at ff the plates appeared to overshoot by up to 0.1 V. A 20 ps step and Gear's
  method both remove it, and the block bench uses Gear.

Power-good detector
-------------------

Output toggled three times at each trip
  When PGOOD switched, it coupled back through the input transistor on the sense side into the
  high-impedance divider tap (about 124 kohm), and the hysteresis switch injected charge there
  as it turned on. Both pulled the tap back across VREF while the overdrive was near zero. The
  tap now drives the diode side of the mirror, the switch sits three units further up the
  divider, and a 34 fF MIM capacitor feeds PGOOD forward into the tap.

No trip at ss and 85 C
  The first pFET loads (W=2, L=12) needed more than 1.3 V of gate drive at 1.62 V and starved
  the input pair, so the trip was lost at ss and 85 C and fell to 2.445 V at ss and -20 C. The
  loads are now W=8, L=3, with the same 24 um2 of area for matching.

Rising trip late on the bench ramp
  The comparator output slewed about 0.7 V through up to 200 fF before the next stage switched,
  so the trip came 20 to 35 mV late on the 60 mV/us ramp. A smaller gain stage and the change
  above brought the error to +14 mV. With a slow ramp the trip is at 2.602 V.

PGOOD high in each supply ramp (review case N6)
  With EN low and VOUT at 0.18 V, PGOOD rose to VDD for about 100 ns at ss and 25 ns at tt while
  VDD passed 0.9 to 1.06 V, because the comparator's sink outlasted its pull-up before any bias
  existed. The output inverter is now gated by OFF, which is high whenever EN or RSTB is low: a
  pull-down holds PGOOD low and a series pFET cuts the pull-up, and the sink is cut while DECISION
  is low. On the power-good block bench (benches/blocks/power_good.sp) PGOOD peaks at 51 and 18 mV
  in the ramps with EN low and high at ff, and is never high while EN or RSTB is low (runs
  pg_ff_pgbase and pg_ff_pgswap, schematic).

DETECT kicked below VSS by the gate (review case N6)
  With the gate's pFET next to PGOOD, PGOOD's fall when OFF rose coupled into DETECT through that
  pFET's overlap, and DETECT, held low only by the 0.5 uA sink, went 0.18 V below VSS at ff
  (block bench, schematic, run pg_ff_pgbase; -0.19 V on the sequence bench, extracted core, run
  seq_ff_a2). Three changes were tried on the block bench at ff, reading DETECT's lowest level:

  .. list-table::
     :header-rows: 1
     :widths: 50 20 20

     * - change
       - run
       - DETECT lowest
     * - the gate's pFET moved next to VDD, behind the pull-up
       - pg_ff_pgswap
       - -0.019 V
     * - that, and a 1 um keeper on DETECT gated by OFF
       - pg_ff_pga
       - -0.055 V
     * - the first, xmpn at minimum width and 20 fF of MIM on DETECT
       - pg_ff_pgb
       - -0.007 V

  The third is in the detector. The keeper made it worse, because OFF's own edge then reaches
  DETECT. A fourth try with the keeper and the capacitor together lost the trip. What remains of
  the kick comes at each fall and rise of EN and RSTB (22.6, 23.5 and 24.5 us in run pg_ff_pgb2).

PGOOD lifted early in the second ramp
  At ff_low_supply the power-good block bench counted PGOOD above half the supply for 0.05 ns
  while EN and RSTB were low, in the ramp with EN high: PGOOD reached 0.12 V (0.14 V at
  ff_passives_high) before OFF could hold it, lifted through the pull-up's drain junctions by the
  rising n-well (first run of ``make crossings`` on this design, whose record was replaced). With
  20 fF of MIM on PGOOD it peaks at 88 and 97 mV there, and is never counted high at ff,
  ff_low_supply or ff_passives_high (runs pgd_ff, pgd_ff_low_supply, pgd_ff_passives_high,
  schematic). The detector's trip at tt moved to 2.617 V (run pgd_det_tt).

Pump bench stopped at a clock edge
  In the CI run of commit f4564ce the pump bench at tt, 1.62 V and -20 C stopped at 1.211 us, a
  CLK edge of the boost, with "Timestep too small" and the trouble at the branch of VREF's
  source, and it did again alone (run crash_tt). The same run passed without the 20 fF on PGOOD
  (crash_v1), with the detector of before that change and the two under it (crash_v2), and with
  the core of before the thick-oxide stages (crash_v3), so it hung on the whole of the change and
  not on one device. VREF had only xmref's gate behind the 10 kohm of its source, and DECISION's
  edges kick it through that gate. With 200 fF of MIM on VREF the run passes with the same figures
  as without the PGOOD capacitor to the fourth digit (pump bench, extracted core, crash_v4:
  2.9196 V, 2.216 us), as it does
  with the simulator's current tolerance raised to 0.1 nA (crash_v5). The capacitor is in the
  detector, and the simulator's tolerances are as before.

Supervisor
----------

RSTB kicked below VSS (repair, L5)
  The 0.42/1 um output stage could not hold RSTB against its own gate overlap when the NAND's fast
  edge arrived, and RSTB went 0.18 V below VSS when the clock resumed (run seq_l1 at tt). The
  output stage is a 1/2 um short-channel inverter.

Long-channel stages after fast edges (repair, L5)
  The long-channel inverters on CLK and on the two timers let their own gate overlap kick CLKB,
  OKH and OKL 0.10 to 0.15 V beyond the rails at ff (supervisor block bench, schematic, run
  sup_ff). Every stage after a
  fast edge is now a short-channel inverter, and only the one on the slow delay node stays long.

Sequencer
---------

Double clock edges from the input bridges
  An XSPICE adc_bridge reports a level between its thresholds as unknown, and 0 to x to 1 is two
  rising edges in Verilog, so the boost counted twice as fast. The co-simulation wrapper holds
  the last known level of each input, which gives the bridges Schmitt behaviour at 0.3 and 0.7
  of VDD.

Sequencer ran with EN low
  ngspice's Icarus interface sets the inputs before any Verilog process waits, so the wrapper
  missed the first value and the reset stayed unknown. The wrapper uses ``always_latch``, which
  also evaluates at time zero.

Deck ran twice
  A ``.tran`` line together with ``run`` in the control block simulated twice, and Icarus went on
  from the first run's time. Every deck runs ``tran`` from its control block only.

Icarus reduction of a concatenation
  ``$isunknown`` on a concatenation of nets returned 1 with every bit at 0 in Icarus 13. The
  testbench tests ``^{...} === 1'bx`` instead.

VBULK followed BL and BR down under load (repair, M1)
  In run the bulk switches tied VBULK to BL and BR, so at 1 mA VBULK fell with their peaks to
  2.99 V at ff before PGOOD fell, and once blocked BL spiked 0.36 V above it (run seq2 at ff,
  schematic). The sequencer now keeps BLOCK high in every state but rest and runs the booster for two of
  every 16 aux periods in run. The same run then gave 0.235 V, before the booster was repaired.

Bridge edges straight into the output buffers (repair, L6)
  Each output bridge drove its kit buffer with a 100 ps ideal edge into 2 fF, and the buffers
  overshot to 2.058 V at ff. Each bridge now drives a buf_1 that stands for the routed netlist's
  driving cell, into 10 fF of wire, and the input buffers carry their routed fanout.

Shim time reversal with a loaded clock buffer
  With 40 fF on the output of the CLK input buffer, the Icarus shim reported time reversals at the
  first sequencer edges at ss and the runs were void (runs pump7 and seq7, extracted core). With
  10 fF, the load of the clock tree's root buffer, the runs are clean (runs pump8 and seq8).

Real-number model
-----------------

These come from the model bench (``signoff sim signoff/boapump.toml model``, extracted core, every
other block on its schematic) in runs model_tt3 to model_tt9, model_ss1 to model_ss7 and
model_ff1 to model_ff7, and from the Icarus runs of benches/model/tb_model.sv inside them.

Model wake started from the clamp
  After each hold the first model drooped VOUT over the whole time since the last stroke before
  the hold, so every wake began at VCLAMP (0.3 V). The hold now restarts the droop from its
  release.

Model ripple short and PGOOD racing the clock
  With VOUT updated every nanosecond on the same time steps as the strokes, the samples showed
  24.0 of 25 mV of ripple. Updating VOUT at the stroke made PGOOD change in a clock edge's time
  step, and the sequencer testbench counted 7 aux edges in place of 6. VOUT now changes half-way
  between nanoseconds.

Wake is charge-limited
  The core's wake from VDD rises by a nearly fixed step per stroke (73 mV at 200 uA at tt) and is
  geometric only near its end, so a single ramp factor ran up to 0.45 V ahead of the transistors
  (model_tt3). STROKE_CHARGE now limits each rise, and RAMP_FACTOR is fitted on the tail only.
  The model's wake is then within 29, 133 and 29 ns of the whole circuit at tt, ss and ff
  (model_tt9, model_ss7, model_ff7).

Hold drop
  The hold switch leaves VOUT 58 mV below VDD at 200 uA at tt. HOLD_RESISTANCE is fitted from a
  hold run of the core (277, 261 and 308 ohm) and defaults to 0 in the model, because the
  sequencer testbench checks that HOLD returns VOUT to VDD.

The core alone cannot hold 300 uA at ss
  On its own bench (kit-buffer clocks, VBULK on CBULK with the aux clocks stopped), the core fell
  from 2.76 V to 2.55 V in 2.5 us at 300 uA (model_ss2), and from VDD it reached only 2.01 V in
  3 us (model_ss1). The fit uses 100 uA and the 200 uA end of the wake run.

Clock drivers in the fit runs
  Driving the fit runs through buf_2 and the circuit's clock_driver in place of buf_4 raised the
  core's VOUT at ss (2.955 V against 2.943 V) but moved the model away from the whole circuit
  (10.97 mV, wake 2.684 against 2.918 us, model_ss4), so the kit buffers of benches/core.sp stay.

Schematic-only cell in the analog configuration
  Listing flying_caps with only its schematic in signoff/boapump_core.toml failed core_vout with
  "flying_caps has no layout yet", and the configuration gave SIGNOFF FAIL (model_core_signoff).
  The core bench includes ip/flying_caps.spice itself, and the configuration then passed
  (model_core_signoff2).

Pump bench window not settled at ss
  At ss the whole circuit is within 2 % of its final level only from about 3.9 us, so the pump
  bench's 4 to 5 us window still drifted by 13 mV and its ripple read 54.0 mV, about 35 mV of it
  ramp (pump_ss_window). The pump bench now runs to 6 us and takes its figures over 5 to 6 us,
  which gives 21.2 mV of ripple and a wake of 2.919 us at ss (pump_ss_6us).

Model bench stopped on an unsettled pump (repair, N4)
  With both flying capacitors at half their size the model bench stopped on the faulted copy,
  because the core's wake had not settled in its window, so the fault moved no figure of the
  model. The bench now fits the line from the ends of the core runs whether or not they settled,
  prints the gain, the output resistance and the VOUT that the line gives at 1.62 V and 200 uA,
  and only then leaves out the hold, the ramp and the model run if a core run has not settled.
  On the faulted copy the line gives 2.68, 1.78 and 2.62 V at tt, ss and ff, with 2427 to
  11712 ohm (fault check of run faults_a2), against the 2.75 V of the model_low_supply row.

Sequencer flow
--------------

These come from ``make flow`` (build/flow), the flow bench (flow_bench) and the sequence and pump
benches with the routed cells (flow_sequence_ff, flow_pump_tt, extracted core, every other block
on its schematic).

Port cells of the co-simulation view (L6)
  The view stood a buf_1 in for each input and for each cell behind an output, put a buf_2 on
  each output, and estimated 10 fF inside. The routed sequencer roots CLK in two clkbuf_2 and
  buffers EN, RSTB, PGOOD and every output with clkdlybuf4s15_1, with 0.1 to 10.1 fF on those
  nets. The view now holds the routed cells and the extracted wire, and the top adds the routed
  port nets to its 20 fF estimate of top-level wire. At ff the least rating margin moved from
  -0.069 V to -0.125 V with the top-level wire left out, and to -0.120 V with it, at the AUX
  output cell's overshoot above the 1.98 V supply.

Bridge edge into a clock gate
  With MAINB's nor2b_1 driven straight from the bridge on its A input, its output was kicked
  0.29 V above VDD at ff (rating margin -0.291 V, an intermediate run in flow_sequence_ff). In
  the routed netlist a clkbuf_2 leaf drives that input, so the view now has both gate-tree leaves
  with their routed loads.

Bounds alone left check_setup unclean
  With only set_max_delay on the asynchronous inputs and the outputs, check_setup listed three
  inputs without an input delay, eight outputs without an output delay, and pgood_sync[0]/D as
  unconstrained. A zero input and output delay now sits beside each bound, and check_setup is
  clean. Setup slack went from 1.19 to 0.98 ns, because the output bound now includes the 0.2 ns
  uncertainty.

Clock tree drew most of the logic's power
  The inferred tree used clkbuf_8 (seven for 21 sinks), and the clock took 25.0 of 44.8 uW at tt
  in run. CTS_BUF_LIST = clkbuf_2 brought the block to 35.9 uW with 0.90 ns of setup slack. A
  trial flow with clkbuf_1 gave 34.1 uW but only 0.59 ns.

Datasheet runs
--------------

These come from ``make sweeps`` (benches/datasheet.toml, extracted core, every other block on its
schematic), runs in build/datasheet.

Pump collapses above about 400 uA
  After a wake at 200 uA, a step to 700 uA or 1 mA at tt takes VOUT through VDD down to 0.43 V and
  0.23 V, where the photodiode's diode carries the load. At ss the same happens at 400 uA
  (1.57 V). At tt and 700 uA VOUT falls at a steady 2.8 V/us from the step while VBULK stays at
  3.56 V, and PGOOD falls near 2.2 V. Started into the load, the pump does not come up at 700 uA
  at any corner, nor at 400 uA at ss. The model bench's fitted stroke charge (7.6, 12.3 and 17.5 pC
  at ss, tt and ff, CI run of commit 541b513) over a half-period gives a ceiling of about 300, 490
  and 700 uA, which matches the collapses and points to the transfer switches conducting in
  saturation. There is no fix yet (review case M8).

Probe lists regenerated under a running sequence run
  Twice the trace run failed in its post script ("no value for probe563 of xdut.xcd:across"),
  because the probe lists were regenerated for the flying-capacitor block while the run was going,
  so the deck had the old measure lines and junctions.tcl read the new table. Each datasheet run
  now records a digest of its sources when it starts.

Current ceiling and wake
------------------------

These come from the ceiling bench (benches/blocks/ceiling.sp, through benches/blocks.toml: the
core from its extracted layout with VOUT held by a source at 2.0, 2.4 and 2.8 V) and from the pump
bench (benches/pump.sp, extracted core, every other block on its schematic), each at one corner.

Threshold read at the first time point
  The first ceiling run (ceiling_ss) printed a threshold of 2 uV for the lone pFETs that measure
  ML2's threshold: the measure found their 2 uA at 0 s, where the run starts from zero node
  voltages and the gate capacitance charges. The measures now start at 0.2 us (ceiling_ss2).

The pump's current is capped by ML2's threshold (review case N2)
  In run ceiling_ss2 (ss, 1.62 V, -20 C, cap high, ML1 and MR1 at 12 um, the main drivers at
  4/12 and 16/48 um) the core delivered 347, 332 and 271 uA at 2.0, 2.4 and 2.8 V. In the last
  stroke at 2.8 V BL rose to 3.037 V and fell to 2.851 V, while BR, ML2's gate, sat at 1.560 V and
  VBULK at 3.172 V, so ML2 ran at 0.321 V of body bias. The lone pFETs of ML2's kind gave a
  threshold of 1.131 V at 0 V and 1.236 V at 0.4 V of body bias, 1.215 V at the stroke's. BL thus
  stopped 1.291 V above BR, 76 mV above BR plus the threshold, with 22 uA still flowing at the end
  of the half-period: each stroke ends when ML2 runs out of gate drive, not when CL has shared its
  charge, and a stroke moves at most C(VDD - |Vtp|). Over the two strokes of a 20 MHz period that
  is 2fC(VDD - |Vtp|). With the capacitance of a lone CL measured at the corner (22.4 pF) the
  equation gives 361 uA against the 361 uA delivered at 2.0 V in run ceiling_ss_a2 (drivers at
  6/18 and 24/72 um). At 2.8 V BL can no longer fall to BR plus a threshold before it meets VOUT,
  so the current falls off toward the settled level. The equation sets the wake at ss, because at
  200 uA of load only the rest, about 90 to 150 uA, charges COUT.

Wake at ss with low passives 4.12 us (review case N5)
  With res and cap low at ss, CL and CR are about 11 % smaller, the ceiling falls by as much, and
  the net current into COUT by about three times as much. Two changes were tried against the
  pump bench at ss (signoff/boapump.toml) and at ss_passives_low (benches/blocks.toml); the last
  column is the efficiency at tt.

  .. list-table::
     :header-rows: 1
     :widths: 6 40 14 14 12

     * - attempt
       - change
       - ss wake, VOUT
       - ss_passives_low wake, VOUT
       - tt efficiency
     * - 0
       - ML1 and MR1 at 40 um, main drivers at 4/12 and 16/48 um (CI run of commit 541b513, and a
         design run of the pump bench on commit 03654be for ss_passives_low)
       - 2.919 us, 2.945 V
       - 4.12 us
       - 70.3 %
     * - 1
       - ML1 and MR1 at 12 um (runs pump_ss_w12, pump_sspl_w12, pump_tt_w12)
       - 2.568 us, 2.922 V
       - 3.017 us, 2.858 V
       - 71.4 %
     * - 2
       - attempt 1, and the main drivers at 6/18 and 24/72 um (runs pump_ss_a2, pump_sspl_a2,
         pump_tt_a2)
       - 2.468 us, 2.930 V
       - 2.817 us, 2.867 V
       - 70.8 %

  The precharge width was chosen from a sweep of the core alone with VOUT held at 2.4 V at ss on
  its schematic: 292, 320, 332 and 327 uA at 40, 20, 12 and 8 um. Its run folders were lost when
  the machine restarted, so only these figures remain. The likely reason is that a narrower
  native recharges the low node more slowly, which keeps the transfer pFET's gate low for longer
  in the stroke (BR still sits 60 mV below VDD at the end of the stroke in run ceiling_ss2); at
  8 um the current falls again. On the ceiling bench at ss_passives_low on the schematic, the wider
  drivers raised the current from 297 to 308 uA at 2.0 V and from 237 to 242 uA at 2.8 V (runs
  ceil_sspl_base and ceil_sspl_w72): the plate held high droops less under a stroke's current.
  Attempt 2 meets 2.7 us at ss and 3 us at ss_passives_low, and every row of the pump bench at tt
  and ss; the drawn core passed DRC and LVS again (run core_signoff_a2, 14669 um2).

Sweeps record stopped on the trace bench
  ``make sweeps`` on commit d3eaf6d ran every run, and then scripts/sweeps.tcl stopped with "trace
  at tt: signoff printed only some of the figures": the sequence bench now prints 36 figures,
  and ``signoff sim`` shows the first 30 and counts the rest. scripts/datasheet_runs.tcl now reads
  the whole list from the run's own log and its post script's log, with the reader of the
  crossings record, and the record and the plots were written from those same runs.

Attempts on the forward voltage and rating rows
-----------------------------------------------

Each attempt is a whole-circuit sequence bench run. forward_v is the peak pFET forward voltage
while VDD is within 90 % of its level, rating_margin_v the least margin of any terminal pair.
The first two attempts are those of the first whole circuit, in the sections above.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 18 18

   * - attempt
     - change
     - tt
     - ss
     - ff
   * - 3
     - rest tie that only lifts VBULK (run seq_l1, schematic)
     - 0.388 V, -0.481 V
     - not run
     - not run
   * - 4
     - 100 fF on the middle nodes, BL and BR returned to VDD in boost, supervisor and
       co-simulation output stages (run seq2, schematic)
     - 0.212 V, -0.474 V
     - not run
     - 0.360 V, -0.414 V
   * - 5
     - blocking kept on in run with the booster refreshing VBULK, first booster (run seq3,
       schematic)
     - not run
     - not run
     - 0.235 V, -0.413 V
   * - 6
     - second booster, extracted core (run seq6)
     - not run
     - 0.229 V, -0.022 V
     - 0.174 V, -0.187 V
   * - 7
     - shifter outputs from 0 to VBULK, 1/2 um shifter input stages, input buffers with their
       routed load (run seq8, extracted core)
     - 0.161 V, 0.055 V
     - 0.229 V, 0.021 V
     - 0.174 V, -0.100 V
   * - 8
     - signal spines of the drawn core 2 um apart (CI run of commit c184b50, extracted core)
     - 0.161 V, 0.078 V
     - 0.229 V, 0.022 V
     - 0.174 V, -0.069 V
   * - 9
     - the routed sequencer's port cells, clock gates and extracted wire in the co-simulation, the
       pump bench's window at 5 to 6 us (CI run of commit 541b513, extracted core)
     - 0.167 V, 0.030 V
     - 0.229 V, 0.021 V
     - 0.182 V, -0.122 V

After the eighth attempt forward_voltage holds at every corner. Its worst, 0.229 V at ss, falls
at 16.9 us in a rerun of the CI deck with BL, BLX and VBULK saved: in the second supply ramp BL
still holds charge from before the 0.5 us collapse while VBULK, on the native tie, followed VDD
down, and ML4 (gate BSC at 0 in rest) puts BL on BLX. In every operating state BLX stays within
0.05 V of VBULK. The rating margin holds at tt and
ss and misses at ff by 69 mV, where every 1.8 V node with a fast edge overshoots the 1.98 V supply
that is also its rating, so the row stays open with this best figure.

The ninth attempt replaced the stand-in cells of the co-simulation with those of the routed
sequencer, which the review asked for (L6). Its kit cells are lighter and drive lighter nets, so
their own edges overshoot further: the worst item at ff is now the nor2b_1 clock gate of MAINB
(-0.122 V), and at tt the RSTB input buffer (0.030 V). The eighth attempt's -0.069 V stays the
best figure of the row.

Attempts on the own ratings row
-------------------------------

The own_ratings row judges the least rating margin over the devices of ip/ on the sequence bench,
the sequencer's kit cells left out. Each attempt is a sequence run at ff on the extracted core.
Attempts 1 and 2 changed device classes without regenerating the probe lists, so their printed
figures judged the new thick-oxide devices at 1.98 V (-0.12 V at xship). The figures below were
taken by reading each run's probe values against lists regenerated for its netlist. The probe
test (probes-current) fails on such stale lists, and did in that working copy, but it was not run
there before the sequence runs.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - attempt
     - change
     - least own margin at ff
   * - 0
     - ML1 and MR1 at 12 um, main drivers at 6/18 and 24/72 um, the detector gated (run
       seq_ff_a2)
     - -0.191 V at the detector (DETECT below VSS); in the core -0.052 V at xdl2n, and the shifter
       input stages and auxiliary drivers -0.03 to -0.045 V
   * - 1
     - the shifter input stages and the auxiliary drivers in thick oxide, 2/4 um and 3/9 then
       12/36 um (run a1_seq_ff)
     - -0.052 V at xdl2n and xdl2p; every shifter and auxiliary item met
   * - 2
     - attempt 1, and the right main driver's first stage at 3/4 um (run a2_seq_ff)
     - -0.037 V at the detector (xmcut); in the core -0.026 V at xdr1n and xdl2n, and -0.026 V at
       the clock drivers' front stages (xfmb)
   * - 3
     - attempt 2, the detector's pFET moved and 20 fF on DETECT, and the clock drivers' first
       stages in thick oxide at 1/3 um (run seq_ff_cd)
     - -0.089 V at the clock drivers' second stages, whose input the slow thick stage leaves
       open to its own edge's kick; the detector -0.037 V (PGOOD above VDD), the core -0.026 V

The design keeps attempt 2 with the detector's change of attempt 3 and thin clock drivers. At ss
attempt 2 holds 0.009 V (run a2_seq_ss), set by PHD, which BND's fall takes to -0.24 V while
both devices of the thick CD stage are off near mid-supply at 1.62 V, and at tt 0.091 V (run
a2_seq_tt).

In attempt 0 MAINB fell 0.15 ns before MAIN rose at the sequencer's outputs, so PHR fell first and
BR's 1.85 V swing coupled into BL through the gates of ML1, ML2, MR1 and MR2 and CL passed it to
PHL, 0.05 V below VSS. The weaker right first stage delays PHR's fall by 0.17 ns. On the other
edge PHL still rises 0.02 V above VDD from DL's own edge through the 72 um pFET, into a plate
whose fast load is only its 1 pF of bottom plate and wire. A thick last stage would remove it,
but at ss thick devices carry about a fifth of the current per width, so it would need about
five times the width and, by estimate, take the efficiency at tt to about 64 %. It was not run.

At ff VDD is itself the rating of the 1.8 V class, so any node of a thin stage that a fast edge
takes even 1 mV beyond a rail misses the row. The kit cells at the sequencer's outputs overshoot
the supply by about 0.02 V, and every thin gate they drive takes that on its gate. Thick oxide
removes the gate limit, but a weak thick stage leaves its own output open to the next edge
(attempt 3). The row stays open in signoff/pending with its best figure.

Cell names collide in the layout script
  The kit's Magic generator names each device cell by a short hash of its parameters, and
  nfet_g5v0d10v5 at "w 2.0 nf 1" and "w 6.0 nf 2" got the same name, so one silently drew over the
  other and DRC and LVS failed. layout/pump_core.tcl now stops on a name that two parameter sets
  share.
