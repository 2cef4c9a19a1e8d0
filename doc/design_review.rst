Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below is a concrete failing case, worked by hand from the kit's model
parameters. The plan was fixed and no limit was eased. A second review of the plan added the
cases D1 and D2. The last column names the run or test that now covers each case, or says why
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
     - still open. The sequence bench at ff in the CI run of commit 0713f0a (schematic) shows
       the 1.8 V aux drivers of CA and CD at 2.1 to 2.3 V, kicked by the booster, and no documented transient limit has been found yet.
       The ratings row stands in signoff/pending with its figure.
