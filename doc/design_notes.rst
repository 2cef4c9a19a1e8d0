Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure here is
from a schematic simulation made while designing, not from the CI run. Entries under Benches and
Pump core come from the sequence and pump benches at tt (the supply collapse entry at ss). Those
under Bulk booster come from its block bench (benches/blocks/booster.sp, with scratch copies of
the diode models where said) and, for the last entry, the sequence bench at tt. The power-good
entries come from the detector bench, and the sequencer entries from a co-simulation walk deck
and the Icarus testbench.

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

Bulk booster
------------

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
