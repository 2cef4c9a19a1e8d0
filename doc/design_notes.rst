Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Benches
-------

Figure read as zero
  A control-block measure named ``vout`` made ``v(vout)`` read the measure's vector instead of
  the node, so the ripple came out as exactly 0 V. The benches now call the output node
  ``cathode``, after the photodiode terminal it drives.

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
