boapump datasheet
=================

boapump is a voltage doubler for the SKY130 PDK that you place beside the transimpedance
amplifier of an optical-link receiver to bias its PIN photodiode. It runs from the 1.8 V rail and
gives at least 2.75 V at 200 uA on the photodiode's cathode, so the diode sees about 2 V of reverse
bias above the 0.9 V input of the amplifier instead of 0.9 V, which lowers its capacitance and
speeds up its response. Because the link's power states switch the pump on and off often, it wakes
in under 3 us, and no pFET junction is forward-biased while it wakes, runs or sleeps on a settled
supply.

The pump is a cross-coupled doubler whose pFET transfer switches share one n-well (VBULK). That
well is pumped to 2VDD by a dedicated nMOS bulk booster before the main clock starts, and a
bulk-blocking pFET in series with each bulk switch keeps VBULK from following the flying nodes
down (dedicated bulk pumping and blocking, after "CMOS cross-coupled charge pump with improved
latch-up immunity", IEICE Electronics Express, 2009, sections 2 and 3). A power-up sequencer in
sky130_fd_sc_hd logic starts the booster, holds VOUT at VDD, and releases the main clock only once
VBULK is up.

Block diagram
-------------

.. code-block:: text

                 EN   CLK  VREF
                  |    |    |
            +-----v----v--+ |        +--------------+
     RSTB <-+ supervisor  | |        | power_good   +--> PGOOD
            +-------------+ |        +------^-------+
            +---------------v-+             |
            | sequencer       | MAIN MAINB  |
            | sky130_fd_sc_hd +--------+    |
            +-----------------+ AUX AUXB AUXD, BLOCK HOLD
                  +--------------------v----+----+       CL, CR 20 pF
                  | clock_driver x5            |      CA 5 pF, CD 18 fF
                  +-------------+--------------+
                                v
       +--------------------------------------------+    VOUT   COUT 100 pF
       | pump_core (drawn): ML1-ML4, MR1-MR4,       +----------> photodiode
       | level shifters, hold switch, rest follower,|
       | last driver stages, guard rings            |
       +----------------------+---------------------+
                              | VBULK  CBULK 10 pF
                    +---------+---------+
                    | bulk_booster      |
                    +-------------------+

=============  =====================  ==========================================================
block          file                   contents
=============  =====================  ==========================================================
pump_core      ip/pump_core.spice     precharge natives, pFET transfer, bulk and blocking
                                      switches, level shifters, hold switch, rest follower,
                                      last driver stages (drawn in layout/pump_core.tcl)
flying_caps    ip/flying_caps.spice   the main flying capacitors CL and CR
bulk_booster   ip/bulk_booster.spice  asymmetric cross-coupled native pump that lifts VBULK
clock_driver   ip/clock_driver.spice  front stages of the tapered drivers (five instances)
power_good     ip/power_good.spice    res_high_po divider and hysteretic comparator against VREF
supervisor     ip/supervisor.spice    power-on reset and missing-clock detector (RSTB)
sequencer      rtl/sequencer.sv       power-up sequencer, co-simulated through d_cosim
boapump        ip/boapump.spice       analog top with the kit capacitors and plate parasitics
=============  =====================  ==========================================================

Pins
----

=========  =========  ===========================  ===============================================
pin        direction  level                        function
=========  =========  ===========================  ===============================================
VDD, VSS   supply     1.62 to 1.98 V               the only supply
EN         input      0 / VDD                      enable from the link's power state
CLK        input      0 / VDD, 20 MHz              pump clock, driven through 50 ohm, 1 ns edges
VREF       input      1.200 V                      detector reference, through 10 kohm
VOUT       output     2.75 V and above at 200 uA   photodiode cathode
PGOOD      output     0 / VDD                      VOUT above the rising trip, low while EN or RSTB is low
=========  =========  ===========================  ===============================================

Operating conditions
--------------------

==========================  ====================================================================
condition                   range
==========================  ====================================================================
supply VDD                  1.62 to 1.98 V
temperature                 -20 to 85 C
clock                       20 MHz, 50 % duty, from a kit buffer through 50 ohm and 5 pF of line
reference VREF              1.200 V through 10 kohm
load                        photodiode current up to 200 uA into a 0.9 V receiver input, with
                            1 pF and the photodiode's junction across it; steps to 1 mA for
                            1.5 us recover (see Load range)
enable                      raise EN only once VDD has settled within its range, and keep VDD
                            settled while EN is high
==========================  ====================================================================

The corners used below are tt (1.80 V, 25 C), ss (1.62 V, -20 C, resistors and capacitors high)
and ff (1.98 V, 85 C, resistors and capacitors low). The VOUT figures at 1.62 V are also taken at
both ends of the temperature range at every corner.

Electrical characteristics
--------------------------

The table gives the figures of the CI run of commit d3eaf6d (``bash .ci/run`` on a clean clone),
except the current ceiling, which comes from the ceiling bench (see Current ceiling). The column
"from" says what each figure was simulated on: "extracted" for the whole circuit with the drawn
core from its extracted layout (capacitance only) and every other block from its schematic,
"core" for the extracted core alone on its own bench, "schematic" for a block alone on its
schematic, "model" for the fitted real-number model, and "routed" for the sequencer's flow.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 12

   * - characteristic
     - limit
     - tt
     - ss
     - ff
     - from
   * - VOUT at 200 uA (V)
     - 2.75 min
     - 3.276
     - 2.932
     - 3.591
     - extracted
   * - VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V)
     - 2.75 min
     - 2.920 / 2.884
     - 2.932 / 2.895
     - 2.897 / 2.863
     - extracted
   * - VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V)
     - 2.75 min
     - 2.921 / 2.888
     - 2.934 / 2.897
     - 2.897 / 2.869
     - core
   * - ripple at 200 uA (mV p-p)
     - 100 max
     - 26.9
     - 22.5
     - 34.3
     - extracted
   * - enable to VOUT within 2 % of final, 200 uA (us)
     - 3.0 max
     - 1.86
     - 2.47
     - 1.79
     - extracted
   * - VOUT at the end of the power-state sequence (V)
     - 2.75 min
     - 3.276
     - 2.932
     - 3.591
     - extracted
   * - peak pFET forward voltage over the sequence (V)
     - 0.25 max
     - 0.143
     - 0.2305
     - 0.136
     - extracted
   * - peak pFET forward voltage over the supply ramps (V)
     - 0.25 max
     - 0.424
     - 0.518
     - 0.4825
     - extracted, not met
   * - least margin to the device ratings (V)
     - 0 min
     - 0.029
     - 0.009
     - -0.122
     - extracted, not met at ff
   * - least margin of the project's own devices (V)
     - 0 min
     - 0.091
     - 0.009
     - -0.030
     - extracted, not met at ff
   * - VBULK at the first main clock edge (V)
     - none
     - 3.484
     - 3.142
     - 3.815
     - extracted
   * - PGOOD high while EN or RSTB is low (ns)
     - 0 max
     - 0
     - 0
     - 0
     - extracted
   * - VOUT crossing the falling trip to PGOOD low (ns)
     - none
     - 77
     - 91
     - 76
     - extracted
   * - VOUT's least level in a 1.5 us step to 1 mA (V)
     - none
     - 0.200
     - 0.138
     - 0.294
     - extracted
   * - end of that step to PGOOD high again (us)
     - none
     - 0.76
     - 1.89
     - 0.47
     - extracted
   * - current ceiling, VOUT held at 2.0 V (uA)
     - none
     - 566
     - 360
     - 731
     - core
   * - power-good rising trip, -20 C / 85 C (V)
     - 2.50 to 2.70
     - 2.616 / 2.618
     - 2.622 / 2.621
     - 2.614 / 2.616
     - schematic
   * - power-good rising trip, 30 mismatch samples (V)
     - 2.50 to 2.70
     - 2.609 to 2.635 over the 90 samples of the three corners
     -
     -
     - schematic
   * - power-good falling trip (V)
     - none
     - 2.495
     - 2.495
     - 2.497
     - model
   * - no-load supply current (uA)
     - 300 max
     - 129
     -
     -
     - extracted
   * - efficiency at 200 uA (%)
     - 60 min
     - 71.0
     -
     -
     - extracted
   * - model VOUT against the transistors at 200 uA (mV)
     - 50 max
     - 0.62
     - 2.25
     - 6.45
     - model
   * - model wake (transistors) (us)
     - none
     - 1.834 (1.865)
     - 2.384 (2.467)
     - 1.759 (1.787)
     - model
   * - fitted output resistance (ohm)
     - none
     - 1359
     - 1363
     - 1482
     - model
   * - fitted open-circuit gain (VOUT over 2VDD)
     - none
     - 0.985
     - 0.990
     - 0.983
     - model
   * - model VOUT at 1.62 V and 200 uA on the fitted line (V)
     - 2.75 min
     - 2.921
     - 2.935
     - 2.890
     - model

The falling trips are the detector's own, fitted by the model bench at each corner. The
no-load current and the efficiency leave out most of the sequencer's own power (see Power).


Load range
----------

.. image:: datasheet_load.png
   :alt: VOUT and efficiency against load

The plot and the table come from ``make sweeps`` on commit d3eaf6d (doc/sweeps.rst, whole
circuit, extracted core). Each run wakes the pump at 200 uA and then steps the photodiode current
to the load, and takes its figures 1 to 2 us after the step.

=========  ==============  ==============  ==============
load (uA)  tt (V / %)      ss (V / %)      ff (V / %)
=========  ==============  ==============  ==============
0          3.539 / 0       3.190 / 0       3.879 / 0
50         3.476 / 44.4    3.131 / 46.7    3.809 / 38.7
100        3.411 / 60.1    3.069 / 62.3    3.738 / 54.6
200        3.276 / 71.4    2.932 / 72.7    3.591 / 67.2
400        2.956 / 72.9    1.986 / 60.9    3.266 / 71.1
700        1.003 / 30.2    0.174 / 8.6     2.395 / 56.1
1000       0.241 / 10.1    0.154 / 10.8    0.368 / 11.1
=========  ==============  ==============  ==============

Use the pump at the specification's 200 uA. It holds VOUT above 2.75 V up to 400 uA at tt and ff,
but a lasting load of 400 uA at ss or 700 uA at any corner collapses it toward the receiver's
input level, and a pump started into 400 uA at ss or 700 uA at any corner does not come up
(review case M8), as the current ceiling below predicts.

A load above the ceiling discharges COUT at the difference, and VOUT falls through VDD until the
photodiode's own junction takes the rest of the current near the receiver's input level. The
sequence bench's 1.5 us step from 200 uA to 1 mA takes VOUT down to the levels below, and PGOOD
falls with it, 76 to 91 ns after VOUT crosses the falling trip. The pump keeps running in
the overload state without a new boost, so once the load returns to 200 uA VOUT ramps back as in
a wake from that level, and PGOOD rises again after the recovery time below (CI run of commit
d3eaf6d, extracted).

=================================  ========  ========  ========
1.5 us step to 1 mA                tt        ss        ff
=================================  ========  ========  ========
VOUT's least level in the step     0.200 V   0.138 V   0.294 V
end of the step to PGOOD high      0.76 us   1.89 us   0.47 us
=================================  ========  ========  ========

Current ceiling
---------------

In each half-period the lifted node (BL, near 2VDD) gives charge to VOUT through ML2, whose gate is
the other node (BR), just precharged to about VDD. The stroke ends when BL has fallen to one pFET
threshold above BR, so each stroke moves at most C(VDD - \|Vtp\|), and the pump carries at most::

    I_max = 2 f C (VDD - |Vtp|)

at f = 20 MHz, with C the flying capacitor and \|Vtp\| ML2's threshold at its body bias in the
stroke, whatever the width of ML2 and MR2. The table gives it at each corner and crossing from the
ceiling bench (benches/blocks/ceiling.sp: the extracted core with its kit capacitors, VOUT held
by a source). C is a lone CL measured at the corner, and \|Vtp\| is that of a lone pFET of ML2's
kind, 10/0.5 um at 2 uA, taken on the line through its values at 0 and 0.4 V of body bias at the
body bias of the last stroke at 2.8 V.

================  =======  ======  =============  ========  ========  ========  ========
corner            C (pF)   VDD     body, \|Vtp\|  equation  at 2.0 V  at 2.4 V  at 2.8 V
================  =======  ======  =============  ========  ========  ========  ========
tt                20.1     1.80 V  0.67, 1.17     502 uA    566 uA    542 uA    469 uA
ss                22.4     1.62 V  0.33, 1.22     361 uA    360 uA    343 uA    276 uA
ff                17.8     1.98 V  1.02, 1.11     619 uA    731 uA    696 uA    608 uA
ff_low_supply     17.8     1.62 V  0.37, 0.94     483 uA    469 uA    410 uA    234 uA
ss_passives_low   17.8     1.62 V  0.34, 1.22     286 uA    301 uA    287 uA    233 uA
ff_passives_high  22.4     1.98 V  1.02, 1.11     779 uA    846 uA    805 uA    701 uA
================  =======  ======  =============  ========  ========  ========  ========

The tt and ff rows come from runs ceiling_tt_final and ceiling_ff_final and the others from
``make crossings`` (doc/crossings.rst), all on the extracted core. At 1.62 V the equation meets
the current delivered at 2.0 V within 5 %. At 1.80 and 1.98 V it falls 11 to 15 % short, because
the body bias of 0.7 to 1 V lies beyond the two points of the threshold's line. At 2.8 V BL meets
VOUT before it has fallen to BR plus a threshold, so the current falls toward the settled level.

The ceiling sets the wake, because at 200 uA of load only the rest charges COUT: at ss about
75 to 160 uA between 2.8 and 2.0 V, and at ss with low passives about 35 to 100 uA. It also sets
what a load above it does (see Load range).

Power-good detector
-------------------

.. image:: datasheet_trips.png
   :alt: power-good trips over the mismatch samples

The detector compares VOUT, divided by res_high_po resistors, with VREF, and trips at 2.60 V
rising and about 2.50 V falling. The plot shows both trips over 30 fixed-seed mismatch samples at
each corner (``make sweeps`` on commit d3eaf6d, detector alone, schematic): the rising trip lies
between 2.609 and 2.635 V and the falling trip between 2.489 and 2.509 V, with no trim. PGOOD enters the sequencer
through a two-flop synchroniser.

PGOOD is held low whenever EN or RSTB is low, through both supply ramps too: the output inverter
is gated by those two inputs, so its pull-down holds PGOOD and its pull-up is cut from the first
volts of a ramp, before the comparator has bias. Expect PGOOD to fall a few tens of nanoseconds
after VOUT crosses the falling trip, the comparator's own delay (see Electrical characteristics).

Power states
------------

Drive EN high to wake the pump and low to put it to rest. Raise EN only once VDD has settled. A
supply that still rises while the pump runs forward-biases the transfer switches beyond 0.25 V,
because in run the booster refreshes VBULK for only two of every 16 aux periods. EN tied high
through a 10 us supply ramp at ff, and VDD rising from 1.62 to 1.98 V within a few microseconds in
run, both fail that limit in whole-circuit runs on the extracted core that no bench of the project
repeats.

The sequencer moves through the states below on the 20 MHz clock. RSTB from the supervisor (low
for a fixed delay from the start of a supply ramp, not while the supply is below a level, so that
on a slow ramp it rises before VDD is within its range, or low once the clock has been missing for
100 to 200 ns) returns it to rest from any state, like EN low. In the crossing record (``make
crossings``, doc/crossings.rst, supervisor's schematic) that time runs from 104 ns at ss with low
passives to 196 ns at ff with high passives.

========  ==============================  ===========  ===========  ========  =================
state     entered when                    main clock   aux clocks   BLOCK     VOUT
========  ==============================  ===========  ===========  ========  =================
rest      EN low or RSTB low              stopped      stopped      low       decays with the
                                                                              load
boost     EN and RSTB high, after the     stopped      running      high      held at VDD
          two-flop synchroniser
ramp      10 aux cycles after boost       running      running      high      rising
run       PGOOD rises                     running      2 of 16      high      settled
                                                       periods
overload  PGOOD falls in run              running      running      high      below the trip
========  ==============================  ===========  ===========  ========  =================

From EN high, the synchroniser takes two clock cycles (100 ns) and the boost ten aux cycles
(1.0 us), during which the booster lifts VBULK toward 2VDD and the hold switch keeps VOUT at VDD.
The main clock then starts, and VOUT ramps to within 2 % of its final value in about 0.8 us at
tt and 1.4 us at ss, at 200 uA (wake figures of the CI run of commit d3eaf6d, extracted core).
The ramp is set by the current ceiling (see Current ceiling). In run the booster refreshes VBULK
for two of every 16 aux periods, which keeps VBULK above
the peaks of the flying nodes. A re-enable, or a clock that resumes after the missing-clock
detector fired, repeats the boost, so the hold switch returns VOUT to VDD before the main clock
restarts.

.. image:: datasheet_wake.png
   :alt: VOUT from enable at each corner

The plot shows VOUT from EN at 200 uA at each corner, with the 2 % band of each and the 3 us limit,
from the load runs of ``make sweeps`` before their load step (whole circuit, extracted core).

The real-number model (rtl/boapump_model.sv) follows the same wake. It is fitted at each corner
from block runs of the extracted core and the detector, and agrees with the whole circuit on VOUT
within 7 mV and on the wake within 83 ns (model bench, CI run of commit d3eaf6d).

=======================  ==========================================================================
parameter                equation
=======================  ==========================================================================
GAIN, ROUT               settled VOUT = GAIN x 2VDD - IOUT x ROUT, from the core at 100 and 200 uA
RIPPLE_ZERO, _SLOPE      ripple = RIPPLE_ZERO + RIPPLE_SLOPE x IOUT, peak to peak
STROKE_CHARGE            largest rise of VOUT on one clock stroke, (STROKE_CHARGE - IOUT x T/2)/COUT
RAMP_FACTOR              error to the settled level left after each stroke, near the end of the ramp
HOLD_RESISTANCE          VOUT = VDD - IOUT x HOLD_RESISTANCE while HOLD is asserted
TRIP_RISE, TRIP_FALL     PGOOD rises above TRIP_RISE and falls below TRIP_FALL
=======================  ==========================================================================

Sequencer
---------

The sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog on sky130_fd_sc_hd. It counts
the boost on the 20 MHz clock, divides the aux clocks from both clock edges, gates the main clock
without runts, and resets every flop asynchronously while EN or RSTB is low. PGOOD enters through
a two-flop synchroniser, and the release of EN and RSTB passes through one of its own.

Its testbench (tests/sequencer/tb_sequencer.sv, Icarus) closes the loop through the pump model
(rtl/boapump_model.sv), so that PGOOD comes from the model's VOUT. It walks rest, boost, ramp,
run, an overload at 2 mA and its recovery, a reset in run, a clock pause, a disable and a
re-enable, and then 20 resets from random flop states. It checks every output for unknown
levels, overlaps and runts, and every aux burst for whole periods.

flow/config.mk takes the sequencer through the stock OpenROAD flow (``make flow``) with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate, early and late.
The outputs are bounded to 5 ns after their clock edge, clock tree included, because they drive
the clock drivers and shifters directly. The flow bench reads its own reports.

====================================================  ==============================
figure                                                value (CI run of commit d3eaf6d)
====================================================  ==============================
worst setup slack, slow and fast, 5 % derate          0.90 ns (AUXEN at slow)
worst hold slack, slow and fast, 5 % derate           0.14 ns (removal at fast)
detailed-route violations                             0
placed logic cells, of which flops                    68, 19
cell area, die                                        907 um2, 70 x 70 um
power at 20 MHz in run, tt Liberty                    35.9 uW (20.0 uA at 1.80 V)
====================================================  ==============================


Note that the MAIN and MAINB gates are not timed by the flow, because their outputs reach ports
and the timer infers no clock-gating check there. Each enable changes while the clock input holds
the gate's output low, about 0.27 ns (MAIN) and 0.36 ns (MAINB) after the clock edge at the fast
corner, read from the routed netlist (review case M6).


Device ratings
--------------

Every terminal pair of every device in the sequence bench, source and drain taken either way, is
probed at each time step, and the least margin to the rating of its class is reported as
rating_margin_v. The pFET junctions are probed the same way for forward bias (forward_v). Both are
judged while VDD is within 90 % of its level, which spans every operating state of the sequence.
The ratings are the operating domains of the SkyWater PDK documentation (Device Details), with the
1.8 V class taken at 1.98 V and judged on the peak, transients included, because the kit publishes
no transient limit.

===============  ===========================  ===============  ============  ============
class            gate to source, drain, body  drain to source  body reverse  body forward
===============  ===========================  ===============  ============  ============
1.8 V MOS        1.98 V                       1.98 V           5.5 V         0.25 V
g5v0d10v5 MOS    5.5 V                        10.5 V           10.5 V        0.25 V
nfet_05v0_nvt    5.5 V                        5.5 V            5.5 V         0.25 V
cap_mim_m3_1     5.0 V across
===============  ===========================  ===============  ============  ============

.. image:: datasheet_forward.png
   :alt: worst pFET forward voltage over the power-state sequence

The plot shows the worst pFET junction at each time step of the sequence bench at tt, with the
windows in which it is judged (``make sweeps``, extracted core; doc/sweeps.rst names its commit).
Note that three items are open, all from the CI run of commit d3eaf6d. Over the whole of each
supply ramp the forward voltage reaches 0.42 to 0.52 V, while VDD is below 90 % of its level,
because the illuminated photodiode holds VOUT above an unpowered VBULK. At ff, where VDD is the
1.98 V rating of the 1.8 V class, the edges of the kit cells at the sequencer's outputs overshoot
it by up to 0.12 V, and the project's own thin stages by up to 0.03 V (the detector's gain
stage). The shifter input stages and the auxiliary drivers are thick oxide for that reason.


Power
-----

===============================================  =================  ==============================
figure (tt)                                      value              from
===============================================  =================  ==============================
no-load supply current, enabled and settled      129 uA             extracted, CI run d3eaf6d
efficiency at 200 uA                             71.0 %             extracted, CI run d3eaf6d
sequencer at 20 MHz in run                       35.9 uW            routed, tt Liberty
sequencer power not drawn in the simulations     about 28 uW        routed, less its port cells
no-load current with the sequencer counted       about 145 uA       sum of the above
efficiency at 200 uA with the sequencer counted  about 68.8 %       sum of the above
===============================================  =================  ==============================

The simulations draw the sequencer's port cells and clock gates as transistors, but its flops and
clock tree run in Icarus. The flow's power report (report_power on the routed design with its
extracted parasitics and the switching of a gate-level run in the run state) gives the rest. The
current in rest was not simulated.

Layout
------

.. image:: pump_core_layout.png
   :alt: drawn pump core

The drawn core contains the pump switches, the bulk switches and their blocking switches, the
level shifters, the hold switch, the rest follower and the last two stages of every driver, with
their guard rings. Its capacitors are placed outside it. The left and right halves mirror each
other, but for the right main driver's lighter first stage. The g5v0d10v5 pFETs of the switches
share one n-well on VBULK with an n+ ring, the natives and nFETs sit in grounded p+ rings, and the
thick-oxide auxiliary drivers and shifter input stages sit in wells of their own. layout/pump_core.tcl draws it from the kit's Magic device generators
(``make layout``), and layout/pump_core_png.py renders the picture above from the built layout.

========================  ==============================================
figure                    value (signoff/boapump_core.toml, CI run d3eaf6d)
========================  ==============================================
size                      137.4 x 104.7 um (14380 um2)
wiring capacitance        1098 fF extracted
DRC, LVS                  0 errors, match
========================  ==============================================

Open items
----------

These items are open, and signoff/pending lists each with its figures.

- The least margin to the device ratings misses at ff, -0.122 V at the clock gate of MAINB in the
  routed sequencer's cells (best figure of the recorded attempts: -0.069 V). At ff VDD is 1.98 V,
  which is also the rating of the 1.8 V class, and the kit cells' own edges overshoot it. It is
  met at tt and ss.
- The least margin of the project's own devices misses at ff by 0.030 V, at the detector's gain
  stage (xmstage), and the core's main drivers come within 0.026 V (design run a2_seq_ff,
  extracted core). It is met at tt (0.091 V) and ss
  (0.009 V).
- The pFET forward voltage over the whole of both supply ramps reaches 0.42 to 0.52 V, against
  0.25 V, while VDD is below 90 % of its level. An illuminated photodiode holds VOUT above an
  unpowered VBULK (tt and ff), and after a short supply collapse booster nodes are still charged
  (ss).
- The current ceiling of 2fC(VDD - \|Vtp\|) limits a lasting load to well under 400 uA at ss (see
  Current ceiling and Load range).
- The MAIN and MAINB clock gates are not timed by the flow (review case M6), and the right main
  driver's first stage is sized for the 0.15 ns by which MAINB leads MAIN out of the routed
  sequencer's cells at ff.
- The bulk booster's switches are natives in the grounded substrate, not nFETs in deep n-well as
  the specification describes it (review cases M5 and N1), and the booster is not drawn. On the
  booster's own bench its substrate junctions stay reverse-biased at every corner and crossing.
- The stretch goal of 0.10 V on the forward voltage is missed (0.2305 V at ss), and the 70 %
  efficiency stretch is met in simulation (71.0 %) but not once the sequencer's own power is
  counted (about 68.8 %).
