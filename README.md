# boapump

boapump is a SKY130 voltage doubler that biases the PIN photodiode of an optical-link receiver from
the 1.8 V rail. It delivers at least 2.75 V at 200 uA and wakes within 3 us. No pFET junction is
forward-biased while it wakes, runs and sleeps on a settled supply, because the shared n-well
VBULK of its pFET switches is pumped to 2VDD by a dedicated nMOS booster before the main pump is
clocked, and is held there by the booster alone while the pump runs (dedicated bulk pumping and
blocking, after "CMOS cross-coupled charge pump with improved latch-up immunity", IEICE
Electronics Express, 2009, sections 2 and 3).

```
             EN   CLK  VREF
              |    |    |
        +-----v----v--+ |        +--------------+
 RSTB <-+ supervisor  | |        | power_good   +--> PGOOD
        +-------------+ |        +------^-------+
        +---------------v-+             |
        | sequencer       | MAIN MAINB  |
        | (SystemVerilog, +--------+    |
        |  d_cosim)       | AUX AUXB AUXD, BLOCK HOLD
        +-----------------+        |    |
              +--------------------v----+----+       CL, CR 20 pF
              | clock_driver x5            |      CA 5 pF, CD 18 fF
              +-------------+--------------+
                            v
   +--------------------------------------------+    VOUT   COUT 100 pF
   | pump_core (drawn): ML1-ML4, MR1-MR4,       +----------> photodiode
   | level shifters, hold switch, rest tie,     |
   | last driver stages, guard rings            |
   +----------------------+---------------------+
                          | VBULK  CBULK 10 pF
                +---------+---------+
                | bulk_booster      |
                | (natives)         |
                +-------------------+
```

The sequencer keeps BLOCK high in every state but rest, so VBULK belongs to the booster alone
from the first boost to the disable. In run the booster refreshes VBULK for two of every 16 aux
periods, which costs about 7 uA. In rest nothing pulls VBULK down: a native follower only lifts it
toward VDD, and it falls only with the highest diffusion of its well. The booster's switches are
nfet_05v0_nvt natives in the grounded substrate, so the booster draws no deep n-well. This departs
from the specification's circuit, whose booster nFETs are g5v0d10v5 in deep n-well, so that part of
the specification is not built: it stands in signoff/pending as booster_deep_nwell, with the
reason given in doc/design_review.rst (cases L2, M5 and N1). The booster is not drawn yet either
(bulk_booster_layout in signoff/pending).

![drawn core](doc/pump_core_layout.png)

The core (137.4 x 104.7 um, 14380 um2 by the sign-off's count) is drawn by layout/pump_core.tcl from
the kit's Magic device generators. Its left and right halves mirror each other, but for the
right main driver's lighter first stage. The g5v0d10v5 pFETs of the switches share one n-well on
VBULK with an n+ ring, the natives and nFETs sit in grounded p+ rings, and the thick-oxide
auxiliary drivers and shifter input stages sit in wells of their own, apart from the 1.8 V
stages. The picture is made by layout/pump_core_png.py (``make layout-png``).

## Results

Every figure below comes from ``bash .ci/run`` on a clean clone of commit d3eaf6d. The core is
simulated from its extracted layout (capacitance only) and every other block from its schematic,
with the whole circuit on transistors and the sequencer co-simulated in Icarus through the cells
of its routed netlist. ``signoff`` labels such runs "on the schematic" because some of their cells
are schematics. The core alone (benches/core.sp) runs on its extracted netlist only. The model
rows come from the fitted real-number model, and the logic rows from Icarus and the sequencer's
OpenROAD flow.

| figure | limit | tt 1.80 V 25 C | ss 1.62 V -20 C | ff 1.98 V 85 C | status |
|---|---|---|---|---|---|
| VOUT at 200 uA (V) | 2.75 min | 3.276 | 2.932 | 3.591 | met |
| VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V) | 2.75 min | 2.920 / 2.884 | 2.932 / 2.895 | 2.897 / 2.863 | met |
| core alone, VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V) | 2.75 min | 2.921 / 2.888 | 2.934 / 2.897 | 2.897 / 2.869 | met, extracted core alone |
| ripple at 200 uA (mV p-p) | 100 max | 26.9 | 22.5 | 34.3 | met |
| enable to 2 % of final (us) | 3.0 max | 1.86 | 2.47 | 1.79 | met, 18 % to spare at ss |
| efficiency at 200 uA (%) | 60 min (70 stretch) | 71.0 | | | met, stretch met |
| no-load supply current (uA) | 300 max | 129 | | | met |
| VOUT at the end of the sequence (V) | 2.75 min | 3.276 | 2.932 | 3.591 | met |
| VBULK at the first main edge (V) | printed | 3.484 | 3.142 | 3.815 | 116, 98 and 145 mV short of 2VDD |
| peak pFET forward voltage (V) | 0.25 max (0.10 stretch) | 0.143 | 0.2305 | 0.136 | met, stretch missed |
| pFET forward voltage in run (V) | printed | 0.126 | 0.209 | 0.135 | |
| pFET forward voltage over the supply ramps (V) | 0.25 max, own row | 0.424 | 0.518 | 0.4825 | not met, pending |
| least rating margin (V) | 0 min | 0.029 | 0.009 | -0.122 | not met at ff, pending |
| least rating margin of the project's own devices (V) | 0 min, own row | 0.091 | 0.009 | -0.030 | not met at ff, pending |
| each change of the sequence taken from run | 1, own rows | 1 | 1 | 1 | met (load step, clock pause, disable, supply collapse) |
| PGOOD high while EN or RSTB is low (ns) | 0 max, own row | 0 | 0 | 0 | met |
| PGOOD fall after VOUT crosses the falling trip (ns) | printed | 77 | 91 | 76 | |
| VOUT's least level in the 1 mA step (V) | printed | 0.200 | 0.138 | 0.294 | |
| end of the 1 mA step to PGOOD (us) | printed | 0.76 | 1.89 | 0.47 | |
| power-good rising trip, -20 C and 85 C (V) | 2.50 to 2.70 | 2.614 to 2.622 over all corners | | | met |
| power-good rising trip, 30 mismatch samples a corner (V) | 2.50 to 2.70 | 2.609 to 2.635 over 90 samples | | | met |
| model against the transistors, VOUT at 200 uA (mV) | 50 max | 0.62 | 2.25 | 6.45 | met, model |
| fitted output resistance (ohm) | printed | 1359 | 1363 | 1482 | model |
| model VOUT at 1.62 V and 200 uA on the fitted line (V) | 2.75 min, own row | 2.921 | 2.935 | 2.890 | met, model |
| sequencer bench failures | 0 | 0 | | | met, Icarus with the model in the loop |
| sequencer setup / hold slack, slow and fast, 5 % derate (ns) | 0 min | 0.90 / 0.14 | | | met, routed |
| sequencer detailed-route violations | 0 | 0 | | | met, routed |
| sequencer power at 20 MHz in run (uW) | printed | 35.9 (20.0 uA) | | | routed, tt Liberty |
| core DRC errors, LVS | 0, match | 0, match | | | met (signoff/boapump_core.toml, SIGNOFF PASS) |

The efficiency and no-load figures count the sequencer's port cells and clock gates, which the
co-simulation draws as transistors, but not its flops and clock tree, which run in Icarus. The
routed sequencer's power report gives 35.9 uW for the whole block at 20 MHz in run, of which the
cells on its port nets take 7.5 uW, so about 28 uW (16 uA) is not in those figures. Counted, it
takes the no-load current to about 145 uA and the efficiency at tt to about 68.8 %, below the
70 % stretch and above the 60 % limit.

The forward voltage over the supply ramps is printed over the whole of both up-ramps, which the
forward-voltage row judges only above 90 % of VDD. At ss it is set by the booster's AUXENB stage,
still charged from the supply collapse when the second ramp starts from 0 V, and at tt and ff by
VOUT, which the illuminated photodiode holds about 0.45 V above an unpowered VBULK. At ff the
rating margin is set by the 1.8 V kit cells' own edges, those of the routed sequencer's gate and
port cells (MAINB's clock gate at -0.122 V), which overshoot the 1.98 V supply that is also their
rating. The project's own devices come within 0.03 V of that rating at ff but not inside it, the
worst being the detector's gain stage (xmstage, -0.030 V). Each stands in signoff/pending with its
analysis, and the lock marks the ratings row out of reach with the records of attempts 6, 8 and 9
in doc/attempts/.

The pump's current is capped near 2fC(VDD - |Vtp|), about 360 uA at ss and 300 uA at ss with low
passives with VOUT at 2.0 V (doc/datasheet.rst, Current ceiling), so it holds the specification's 200 uA at every
corner but not much more. The sequence bench's 1.5 us step to 1 mA takes VOUT below VDD at every
corner, to 0.200 V at tt, 0.138 V at ss and 0.294 V at ff, where the photodiode's own diode
carries the rest of the load. Once the load returns to 200 uA the pump recovers without a new
boost, and PGOOD is back 0.76 us (tt), 1.89 us (ss) and 0.47 us (ff) after the step ends.

The corner crossings outside CI (slow and cold, fast and hot at 1.62 V, and slow and fast with the
opposite res and cap) are recorded in doc/crossings.rst, from ``make crossings`` on each block's
bench and on the whole-circuit pump bench, misses included. There the wake is at most 2.82 us, at
ss with low passives. doc/datasheet.rst is the user guide, with the plots made by ``make
datasheet``.

### CPU time

Each ngspice run uses one thread. The times are wall times of single runs in the CI run above,
with 8 cores shared by the parallel runs and by ``make sweeps`` running beside it, so they are
longer than CPU times.

| bench | simulated time | seconds a run | runs in CI |
|---|---|---|---|
| pump | 6 us | 204 to 232 | 9 (3 corners, and 1.62 V at both temperature ends of each) |
| sequence | 26.5 us | 854 to 874 | 3 |
| idle | 4 us | 140 | 1 |
| detector | 22 us, detector alone | about 1 | 96 (temperature ends and 30 mismatch samples a corner) |
| model | five decks, 17 us in all, and Icarus | 216 to 237 | 3, and 3 more for the model fault |
| core | 3 us, extracted core alone | under 20 | 6, and 6 more for the flying-capacitor fault |
| sequencer | Icarus | under 1 | 1 |
| flow | OpenROAD flow, two cores | about 70, in ``make build`` | 1 |

A whole ``bash .ci/run`` took 23.9 minutes of wall time on 8 cores, with ``make sweeps`` beside
it. The longest sequence run took 14.6 minutes, within the 15 minutes above which the bench would
be split in two.

## Commands

Run the whole pump at the typical corner and print its figures:

```
make pump
```

Run the tests that CI runs (build, the project's own tests, then `signoff run` on each
configuration in signoff/ and the list of open items):

```
bash .ci/run
```

`make test` runs the project's own tests alone, and `make sim BENCH=sequence CORNER=ss` runs one
bench at one corner. `make layout` draws the core into build/layout (``make build`` includes it),
`make layout-png` renders doc/pump_core_layout.png, and `make crossings` runs each block's bench
and the whole-circuit pump bench at the corner crossings and writes doc/crossings.rst. The crossings are not run in CI.
`make flow` takes the sequencer through the OpenROAD flow into build/flow (``make build`` includes
it), and `make model CORNER=ss` fits the model at one corner and compares it with the transistors.
`make sweeps` runs the load sweep, the detector's mismatch samples and the sequence trace outside
CI and writes doc/sweeps.rst, and `make datasheet` plots them into doc/datasheet_*.png with gnuplot,
which you install with `apt-get install -y gnuplot-nox`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| benches/pump.sp | supply ramp, enable at 1 us, 200 uA, to 6 us | vout, ripple_mv, wake_us, efficiency_pct over the last 20 cycles |
| benches/sequence.sp | supply ramp with EN low, enable, 200 uA to 1 mA and back, 2 us clock pause, disable and re-enable, supply collapse and ramp with EN high, to 26.5 us | vout_final, vbulk_main_v, forward_v, rating_margin_v and own_rating_margin_v over every device, PGOOD before each change (step_from_run and the like), step_vout_min_v, step_recovery_us, pgood_fall_delay_ns, pgood_disabled_ns |
| benches/idle.sp | enabled with no load, to 4 us | supply_ua |
| benches/detector.sp | power_good alone, VOUT 2.3 to 2.9 to 2.3 V | trip_rise_v, trip_fall_v |
| benches/core.sp | extracted core alone with its kit capacitors, run state (blocked, VBULK on CBULK), 200 uA, to 3 us | vout, ripple_mv over the last 20 cycles |
| scripts/model.tcl | core at 100 uA, held and waking at 200 uA, detector and whole circuit at 200 uA (benches/model), fit, then the model with the sequencer in Icarus | vout_error_mv, fitted parameters, model and transistor VOUT, ripple and wake |
| tests/sequencer | Icarus self-checking bench with the model in the loop, and reset from unknown flop states | failures |
| flow/config.mk | stock OpenROAD flow on sky130hd, slow and fast corners, 5 % derate, read by scripts/flow_report.tcl | setup_slack_ns, hold_slack_ns, route_violations, logic_power_uw |

The block benches benches/blocks/booster.sp, benches/blocks/supervisor.sp,
benches/blocks/clock_driver.sp, benches/blocks/power_good.sp (PGOOD through both supply ramps, the
trips, a reset and a disable) and benches/blocks/ceiling.sp (the extracted core with VOUT held at
2.0, 2.4 and 2.8 V, its current ceiling and the threshold that sets it), with benches/detector.sp,
benches/core.sp and benches/pump.sp, run through benches/blocks.toml, a configuration of block
rows and crossing corners that CI does not run.

The clock comes from a kit buffer through 50 ohm into 5 pF of line capacitance, EN through 100
ohm, VREF (1.200 V) through 10 kohm. The photodiode load is a current sink from VOUT to a 0.9 V
receiver input with 1 pF and a kit diode across it.

forward_v and rating_margin_v come from scripts/probes.tcl, which lists every terminal pair of
every device under the bench's instance xdut (benches/sequence_probes.*, generated, committed
with it), and scripts/junctions.tcl, which picks the worst. They are judged while VDD is within
90 % of its level, which spans every operating state of the sequence. While the supply collapses
or is below that, the logic is held in reset and the junctions are not judged. The same scripts
print ramp_forward_v, the worst pFET forward voltage over the whole of both up-ramps, and
run_forward_v, the worst in the settled run state at 200 uA, and own_rating_margin_v, the least
rating margin over the devices of ip/ with the sequencer's kit cells left out. `make probes`
regenerates the lists, and a test fails when they are stale or miss a MOS of ip/*.spice.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists every row, cell and fault of the specification that
is not met or not built yet, each with its reason.

The planted faults are a boost count one aux cycle short in the sequencer (caught by the
sequencer bench), a divider tap moved in the detector (caught by the trip rows), both flying
capacitors drawn at half their size, and the VBULK well dropped from the drawn core (caught by
DRC). The half-size capacitors are planted twice: in signoff/boapump_core.toml they fail
core_vout on the extracted core's own bench, and in signoff/boapump.toml they fail
model_low_supply, the VOUT at 1.62 V and 200 uA on the line that the model bench fits and prints
before anything that needs a settled run.
