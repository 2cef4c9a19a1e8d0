Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below is a concrete failing case, worked by hand from the kit's model
parameters. The plan was fixed and no limit was eased. A second review of the plan added the
cases D1 and D2. The first whole circuit was then reviewed from its netlists and the waveforms of
its sequence bench, which added the cases L1 to L8. The cases M1 to M5 were found while L1 to L8
were repaired, M6 to M8 while the model, the sequencer's flow and the datasheet's sweeps were
built, and M5 records where the design now departs from the specification's description
of the booster. A review of the drawn core, the model and the flow added N2 to N7. The last column names the run or test that now covers each case, or says why
none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At 200 uA and 1.98 V the node that has just fallen sits at VDD less the droop while the
       other is near 2VDD, so 1.8 V transfer and bulk switches see 2.1 V, and 3.1 V in the first
       ramp cycles.
     - serious
     - ML2 to ML4 and MR2 to MR4 are pfet_g5v0d10v5, ML1 and MR1 native nfet_05v0_nvt.
     - sequence bench, ``rating_margin_v`` over every terminal pair of every device (ratings row).
   * - R2
     - At ss, 1.62 V and -20 C a booster whose BND is precharged to 2VDD less a threshold stalls
       VBULK between 1.7 and 2.6 V, and the first main edge forward-biases ML2 and ML3.
     - serious
     - BND is precharged to the full BN level and lifted by AUXD, MT's p-well follows the lower
       of BN and VBULK, BND is discharged when the aux clocks stop, and the boost lasts ten aux
       cycles.
     - sequence bench, ``vbulk_main_v`` printed at every corner, and the forward_voltage row.
   * - R3
     - A 1.8 V nFET in a p-well at VDD forms a vertical npn from its BL diffusion, and a
       g5v0d10v5 nFET in the substrate precharges BL for only about 3 ns at ss.
     - serious
     - ML1 and MR1 are native nfet_05v0_nvt in the grounded substrate.
     - pump bench at every corner and at 1.62 V at both temperature ends (vout row), ratings row.
   * - R4
     - A g5v0d10v5 hold switch gated by VBULK conducts only late in boost, so VOUT falls to about
       0.4 V and the first main edge puts over 2 V across ML2.
     - moderate
     - The hold switch is a native nfet_05v0_nvt gated by HOLDH.
     - ratings row and wake row.
   * - R5
     - A supply ramp with EN high starts the flops in any state, so the main clock can run with
       VBULK near VDD.
     - serious
     - The supervisor gives RSTB, every sequencer flop resets while EN or RSTB is low, and the
       release passes through the EN synchroniser.
     - supply ramp with EN high at the end of the sequence bench (forward_voltage row), and the
       Icarus reset test from unknown flop states (tests/sequencer).
   * - R6
     - A clock pause in run lets VBULK, BR and VOUT decay together, and the resumed clock pumps
       without a boost, about 1.1 V forward.
     - serious
     - The supervisor's missing-clock detector pulls RSTB low, so a resumed clock restarts
       through boost.
     - 2 us clock pause in the sequence bench (forward_voltage row).
   * - R7
     - The efficiency budget took VOUT as 3.25 V where its own loss stack gives 3.18 V, which
       leaves 59 %.
     - moderate
     - Budget at 3.18 V, switched capacitance capped at 2.5 pF, overhead held under 190 uA.
     - efficiency row (pump bench) and idle row.
   * - R8
     - The CI time was undercounted at 50 core-minutes instead of about 95, with one sequence run
       of about 15 minutes as the critical path.
     - moderate
     - Tally corrected, the CPU time of every bench recorded, the sequence bench to be split if
       one run passes 15 minutes.
     - CPU times in the README.
   * - R9
     - The kit's MIM model has no plate-to-substrate capacitance, so plate losses never appear
       in a bench.
     - moderate
     - The analog top adds the estimated plate parasitics as wire loads.
     - vout, idle and efficiency rows, with the values beside the capacitors in ip/boapump.spice.
   * - D1
     - VOUT, ripple and forward voltage are specified on the extracted core, but the plan judges
       every row in a configuration of kind models on the schematic core. 0.7 pF of layout on
       each of BL and BR would cost about 60 mV at 1.62 V while the row still passes.
     - serious
     - The drawn core gets a configuration of kind analog with DRC and LVS, and the pump and
       sequence benches load its freshly extracted netlist.
     - not built yet. The core is not drawn, so these three rows are judged on the schematic
       and the drawn core stands in signoff/pending.
   * - D2
     - At ff the 1.8 V class is rated at exactly the 1.98 V supply, so the edge overshoot of any
       static inverter leaves a negative margin in the ratings row.
     - serious
     - Cite a documented transient limit for the 1.8 V devices, or move the analog blocks to
       5 V devices and redo the budgets.
     - decided under L6. No documented transient limit was found, so the 1.8 V class is rated at
       1.98 V on the peak. The booster's kicks are removed (L5); what remains at ff is recorded
       under L6.
   * - L1
     - After a clock pause or a disable, BR fell to VDD and ML2 joined BL to VOUT, so BL was left
       at 2.45 V while the rest tie (gate VOUT) pulled VBULK down to 2.09 V: 0.36 V forward.
     - serious
     - The pFET rest tie and its REST shifter are removed. A native follower from VDD only lifts
       VBULK, so in rest VBULK falls only with the highest diffusion of its well, and no p+ on
       VDD sits in the VBULK well. Natives on HOLDH return BL and BR to VDD during each boost.
     - sequence bench, clock pause at 7 to 9 us and disable at 11 to 12 us (forward_voltage row
       at every corner).
   * - L2
     - MBF tied MT's p-well to BN, which rose to 3.4 V at each boost start while VBULK was still
       near VDD, so the p-well sat 0.41 to 0.73 V above its deep n-well.
     - serious
     - The booster's nFETs are natives in the grounded substrate, so no p-well exists that could
       rise (see M5). A native's threshold with BN near 2VDD is 0.63 V at ss.
     - ratings row at every corner, and the substrate rows of the booster block bench in
       benches/blocks.toml, run at the crossings (doc/crossings.rst).
   * - L3
     - Precharging BND from BN shared BN's charge with the 0.5 pF of CD, so VBULK reached only
       1.85 VDD and BL and BR peaked 0.16 to 0.24 V above it in ramp and overload.
     - serious
     - CD is 3 x 3 um and MT a 6/0.9 native, the BND precharge ends before AUXD, and MP's refill
       ends before BN rises again. The aim of 50 mV at ss is missed: 74 mV after ten aux cycles on
       the block bench (schematic, design run), 95 mV at the first main edge of the sequence bench
       (CI run of commit c184b50, extracted core), against the ten-cycle
       residue of about 41 mV and BN's own parasitics.
     - sequence.vbulk_main_v printed at every corner, the booster_shortfall row of the block
       configuration, and the forward_voltage row.
   * - L4
     - In run VBULK followed BL and BR through ML3 and ML4, and each rising node spiked 0.12 to
       0.15 V above it for about 0.5 ns.
     - moderate, stretch
     - Blocking stays on in every state but rest, and the booster refreshes VBULK for two of every
       16 aux periods in run (M1). The run figure is now set by the booster's PHASE node, not by
       BL or BR, and still misses the 0.10 V stretch. The refresh costs about 7 uA of idle
       current at tt (idle bench, schematic, 130 uA in a design run against 123 uA in the CI run
       of commit 0713f0a).
     - sequence.run_forward_v printed at every corner, the forward_voltage_stretch row, the idle
       and efficiency rows.
   * - L5
     - When MS and MD moved BND and BN, the CD and CA drivers' last stages were kicked to 2.28 V
       and 2.12 V at ff, the main drivers to 2.10 V and the supervisor's output to 2.11 V.
     - serious
     - BND now moves only while its plate driver holds it: MV pulls BND down while PHD is still
       high, and PHA and PHD fall together. The main drivers' kick came from a BL stranded by a
       clock pause (M3). The supervisor's output stage and the stages after its fast edges are
       short-channel.
     - ratings row at every corner, and the drivers rating row of the booster block bench.
   * - L6
     - The 1.8 V class is rated at the 1.98 V top of the supply on the peak, and the kit buffers at
       the sequencer's outputs overshot to 2.058 V at ff, driven by 100 ps bridge edges.
     - serious, decided
     - The rating stays at 1.98 V on the peak. The co-simulation view now holds the routed
       sequencer's own port cells, clock roots and clock gates with their extracted wire
       (flow/config.mk, 6_final.v and 6_final.spef), and the top adds 20 fF of estimated wire to
       each output. The level shifters' input stages are 1/2 um with 20 fF each. What still
       exceeds 1.98 V at ff are the inverters' own edges, kit cells and drivers alike: -0.122 V at
       MAINB's nor2b_1 clock gate in the CI run of commit 541b513, against -0.069 V with the
       stand-in cells before.
     - ratings row at ff, open in signoff/pending with its best figure and the nine attempts
       recorded in doc/design_notes.rst.
   * - L7
     - The sequencer's flops and gates run in Icarus and draw no supply current, so the efficiency
       and idle figures count only its input and output cells.
     - moderate
     - The routed sequencer's power report gives 35.9 uW at 20 MHz in run at tt, about 28 uW of it
       outside the simulations. Counted, the no-load current is about 153 uA and the efficiency
       at 200 uA about 68.3 % (70.3 % simulated), which misses the 70 % stretch.
     - flow bench (logic_power_uw), the README's results and the datasheet's power table.
   * - L8
     - During both supply ramps VDD led VBULK by up to 0.34 V, forward-biasing the p+ of the rest
       tie on VDD in the VBULK well, while the forward-voltage row judged only above 90 % of VDD.
     - moderate
     - The rest tie holds no p+ on VDD any more, so the lag biases no junction of its own. The
       sequence bench prints ramp_forward_v over the whole of both up-ramps. The figure is still
       set by nodes that the supply collapse leaves charged (the booster's AUXENB at ss) and by
       VOUT, which the illuminated photodiode holds about 0.45 V above an unpowered VBULK.
     - sequence.ramp_forward_v printed at every corner, the ramp_forward_voltage row of
       signoff/boapump.toml, open in signoff/pending.
   * - M1
     - At 1 mA in run, VBULK followed BL and BR down through ML3 and ML4 before the overload was
       detected. At ff VBULK fell to 2.99 V, and once blocked, BL spiked 0.36 V above it (sequence
       bench, schematic, design run).
     - serious
     - Blocking stays on in every state but rest, and the booster refreshes VBULK in run.
     - sequence bench, load step at 4.5 to 6 us (forward_voltage row at every corner).
   * - M2
     - While blocked, the opposite node's rising edge kicked the middle node BLX 0.26 V above
       VBULK through the gate overlap of ML3.
     - serious
     - BLX and BRX each carry 100 fF of MIM to VBULK.
     - forward_voltage row at every corner.
   * - M3
     - A BL left at 2.6 V by a clock pause was pulled into VDD through ML1 at the first main edge
       after the next boost, which drove PHL 0.14 V below VSS.
     - moderate
     - Natives on HOLDH return BL and BR to VDD during each boost (L1).
     - ratings row at every corner.
   * - M4
     - With the shifter outputs floored at VDD by natives, BSC and HOLDH floated in rest while the
       native rest tie held VBULK below VDD, HOLDH drifted above VBULK, and the extracted core
       stopped ngspice at tt, 1.62 V and -20 C with a time step too small.
     - moderate
     - The shifter outputs swing from 0 to VBULK with a thick-oxide pull-down to VSS, and the hold
       switch and the BL and BR return are firmly off outside boost.
     - pump bench at 1.62 V and -20 C at every corner (vout row), on the extracted core.
   * - M5
     - The specification places the booster's nFETs in deep n-well. Every p-well in a deep n-well
       on VBULK must stay below VBULK and below each n+ node in it, which the p-well of a switch
       whose two sides cross each other cannot do without a dead band (L2).
     - decided
     - The booster uses nfet_05v0_nvt natives in the grounded substrate for MT and its switches,
       and g5v0d10v5 devices for its logic and MOS capacitors. No deep n-well is drawn. This is a
       departure from the specification's description of the booster, not from any limit.
     - ratings row and the booster block bench's substrate rows at every corner and crossing.
   * - M6
     - MAIN and MAINB leave the sequencer through an and2_1 and a nor2b_1 gated by CLK, and their
       outputs reach ports, so OpenSTA infers no clock-gating check there and
       set_clock_gating_check adds none. The enables change about 0.27 ns (MAIN) and 0.36 ns
       (MAINB) after the clock edge reaches the gate at the fast corner, and about 0.9 ns at the
       slow one, read from the routed netlist's delays.
     - moderate
     - None yet. Each enable changes only while the gate's clock input holds the output low, so
       the margin is that of the clock tree's balance. A latch-based gate cell would move the
       check into the timer.
     - not timed by the flow. The sequencer testbench checks for runts at zero delay, and the
       co-simulation runs the routed cells but not the routed flop-to-gate delays.
   * - M7
     - At ss the whole circuit is within 2 % of its final VOUT only from about 3.9 us, so the pump
       bench's 4 to 5 us window still drifted by 13 mV, and its ripple figure (54.0 mV) held about
       35 mV of ramp.
     - moderate
     - The pump bench runs to 6 us and takes its figures over 5 to 6 us, where the same ss run
       gives 21.2 mV of ripple and a wake of 2.919 us (2.917 us before).
     - ripple and wake rows at every corner.
   * - M8
     - After a wake at 200 uA, a lasting step to 700 uA takes VOUT through VDD down to 0.43 V at tt
       (falling at about 2.8 V/us from the step while VBULK stays at 3.56 V), and a step to 400 uA
       takes it to 1.57 V at ss. Started into the load, the pump does not come up at 700 uA at any
       corner, nor at 400 uA at ss. A doubler with 20 pF at 20 MHz and the fitted output
       resistance should carry about 1 mA at 2 V or more.
     - moderate
     - None yet. The model bench's fitted stroke charge (7.6, 12.3 and 17.5 pC at ss, tt and ff)
       over a 25 ns half-period gives a ceiling of about 300, 490 and 700 uA, which matches where
       the sweep collapses. This points to the transfer switches ML2 and MR2 (g5v0d10v5, gate drive
       only VDD less a thick-oxide threshold) conducting in saturation, so that each stroke moves a
       nearly fixed charge whatever the output droop. No device-level run has confirmed it yet.
       Wider transfer switches, or more gate drive, would raise the ceiling at a cost in switched
       capacitance. The datasheet rates the continuous load at 200 uA, the specification's figure.
     - load sweep of ``make sweeps`` (doc/sweeps.rst), outside CI.
   * - N2
     - Each stroke ends when the lifted node falls to one threshold of ML2 above the other node, so
       the pump carries at most about 2fC(VDD - |Vtp|) whatever the switch width. At ss that is
       about 300 uA, only about 100 uA of it charges COUT at 200 uA of load, and the wake had 81 ns
       to spare (2.92 us).
     - serious
     - Confirmed on the ceiling bench (benches/blocks/ceiling.sp): at ss BL stops 1.29 V above BR
       against a threshold of 1.22 V at the stroke's body bias, and the equation gives 361 uA
       against 361 uA delivered (doc/design_notes.rst, Current ceiling and wake). ML1 and MR1 went
       from 40 to 12 um and the main drivers from 4/12 and 16/48 to 6/18 and 24/72 um, which took
       the wake at ss to 2.47 us (CI run of commit d3eaf6d). The datasheet gives the ceiling per
       corner and crossing.
     - wake row at every corner, the ceiling bench at the corners and crossings (``make
       crossings``).
   * - N3
     - At ff the least rating margins of the sequence bench are the routed sequencer's kit cells
       and also the project's own stages: the main drivers' last stage and the shifter input
       stages, about 2.02 to 2.05 V against 1.98 V.
     - moderate
     - The ratings row carries its three attempts as out of reach. The own_ratings row of
       signoff/boapump.toml holds the least margin over the devices of ip/, the sequencer's kit
       cells left out, at 0 or more. Three recorded attempts (doc/design_notes.rst) made the
       shifter input stages and the auxiliary drivers thick oxide and aligned the main plates'
       edges. The row is met at tt and ss and missed at ff by 0.030 V (CI run of commit d3eaf6d),
       and stands in signoff/pending.
     - own_ratings and ratings rows on the sequence bench at every corner.
   * - N4
     - The planted half-size flying capacitors failed only core_vout, and the model bench stopped
       on the faulted copy because the whole circuit had not settled, so the model's higher output
       resistance was seen only by hand.
     - moderate
     - The model bench prints its fitted line (gain, output resistance and VOUT at 1.62 V and
       200 uA on that line) before anything that needs a settled run. The fault
       flying_cap_half_model fails the model_low_supply row, at least 2.75 V on the fitted line.
     - [[fault]] flying_cap_half_model in signoff/boapump.toml, in CI.
   * - N5
     - At ss with res and cap low the wake was 4.12 us against 3.0 us, and the pump bench's
       window had not settled, because CL and CR are about 11 % smaller there and the net current
       into COUT falls about three times as much.
     - serious
     - The changes of N2, in two recorded attempts, took the wake there to 2.82 us in design run pump_sspl_a2
       (doc/design_notes.rst) and in ``make crossings``, extracted core. The pump bench now runs at every crossing
       with its rows.
     - pump_wake, pump_vout and pump_ripple rows of benches/blocks.toml at every crossing (``make
       crossings``).
   * - N6
     - PGOOD rose to VDD for about 100 ns at ss and 25 ns at tt in each supply ramp with EN low,
       while the comparator's output stage ran before its bias existed.
     - serious
     - The output inverter is gated by EN and RSTB: while either is low a pull-down holds PGOOD
       low and the pull-up stack is cut, from the first volts of a ramp on. The comparator's sink
       is cut while DECISION is low. The sequence bench prints the time PGOOD is high while EN or
       RSTB is low and the delay from VOUT crossing the falling trip to PGOOD falling.
     - pgood_disabled row on the sequence bench at every corner, power_good_disabled row on the
       power-good block bench at every crossing.
   * - N7
     - At ss the 1 mA step took VOUT to 0.16 V and PGOOD came back only at 19.4 us, so the clock
       pause, the disable and the re-enable did not start from run.
     - serious
     - The bench leaves each change time to return to run at ss and prints PGOOD's level just
       before the load step, the clock pause, the disable and the supply collapse, each held at 1
       by a row of the project's own. It also prints VOUT's least level in the step and the time
       to PGOOD after it. The datasheet states what a load above the ceiling does.
     - step_from_run, pause_from_run, disable_from_run and collapse_from_run rows on the sequence
       bench at every corner.
   * - P10
     - Run can start while the supply still rises, and the booster's refresh falls behind 2VDD.
     - serious
     - EN only on a settled supply, stated in the datasheet and README. The circuit fix is not built.
     - none yet
