# boapump

boapump is a SKY130 voltage doubler that biases the PIN photodiode of an optical-link receiver from
the 1.8 V rail. It delivers at least 2.75 V at 200 uA and wakes within 3 us. No pFET junction is
forward-biased while it wakes, runs and sleeps, because the shared n-well VBULK of its pFET
switches is pumped to 2VDD by a dedicated nMOS booster before the main pump is clocked, and is
held there by the booster alone while the pump runs (dedicated bulk pumping and blocking, after
"CMOS cross-coupled charge pump with improved latch-up immunity", IEICE Electronics Express, 2009,
sections 2 and 3).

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
from the specification's description of the booster, for the reason given in
doc/design_review.rst (cases L2 and M5).

![drawn core](doc/pump_core_layout.png)

The core (137.4 x 106.8 um, 14669 um2 by the sign-off's count) is drawn by layout/pump_core.tcl from
the kit's Magic device generators. Its left and right halves mirror each other, the
g5v0d10v5 pFETs share one n-well on VBULK with an n+ ring, and the natives and nFETs sit in
grounded p+ rings. The picture is made by layout/pump_core_png.py (``make layout-png``).

## Results

Every figure below comes from ``bash .ci/run`` on a clean clone of commit c184b50. The core is
simulated from its extracted layout (capacitance only) and every other block from its schematic,
with the whole circuit on transistors and the sequencer co-simulated in Icarus. ``signoff`` labels
such runs "on the schematic" because some of their cells are schematics. The core alone
(benches/core.sp) runs on its extracted netlist only.

| figure | limit | tt 1.80 V 25 C | ss 1.62 V -20 C | ff 1.98 V 85 C | status |
|---|---|---|---|---|---|
| VOUT at 200 uA (V) | 2.75 min | 3.293 | 2.938 | 3.608 | met |
| VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V) | 2.75 min | 2.927 / 2.930 | 2.938 / 2.951 | 2.899 / 2.899 | met |
| core alone, VOUT at 200 uA, VDD 1.62 V, -20 C / 85 C (V) | 2.75 min | 2.925 / 2.931 | 2.941 / 2.953 | 2.887 / 2.900 | met, extracted core alone |
| ripple at 200 uA (mV p-p) | 100 max | 25.1 | 52.8 | 32.3 | met |
| enable to 2 % of final (us) | 3.0 max | 1.89 | 2.92 | 1.71 | met, 80 ns to spare at ss |
| efficiency at 200 uA (%) | 60 min (70 stretch) | 71.1 | | | met, stretch met |
| no-load supply current (uA) | 300 max | 134 | | | met |
| VOUT at the end of the sequence (V) | 2.75 min | 3.293 | 2.942 | 3.608 | met |
| VBULK at the first main edge (V) | printed | 3.488 | 3.145 | 3.824 | 112, 95 and 136 mV short of 2VDD |
| peak pFET forward voltage (V) | 0.25 max (0.10 stretch) | 0.161 | 0.229 | 0.174 | met, stretch missed |
| pFET forward voltage in run (V) | printed | 0.159 | 0.153 | 0.172 | |
| pFET forward voltage over the supply ramps (V) | 0.25 max, own row | 0.424 | 0.530 | 0.480 | not met, pending |
| least rating margin (V) | 0 min | 0.078 | 0.022 | -0.069 | not met at ff, pending |
| power-good rising trip, -20 C and 85 C (V) | 2.50 to 2.70 | 2.612 to 2.616 over all corners | | | met |
| power-good rising trip, 30 mismatch samples a corner (V) | 2.50 to 2.70 | 2.600 to 2.627 over 90 samples | | | met |
| sequencer bench failures | 0 | 0 | | | met |
| core DRC errors, LVS | 0, match | 0, match | | | met (signoff/boapump_core.toml, SIGNOFF PASS) |

The efficiency and no-load figures count the sequencer's input and output cells but not its
flops and gates, which run in Icarus and draw no supply current here. The logic's own power waits
for the routed sequencer's power report.

The forward voltage over the supply ramps is printed over the whole of both up-ramps, which the
forward-voltage row judges only above 90 % of VDD. At ss it is set by the booster's AUXENB, still
charged from the supply collapse when the second ramp starts from 0 V, and at tt and ff by VOUT,
which the illuminated photodiode holds about 0.45 V above an unpowered VBULK. At ff the rating
margin is set by the 1.8 V inverters' own edges, which overshoot the 1.98 V supply that is also
their rating. Both stand in signoff/pending with their analysis.

The corner crossings outside CI (slow and cold, fast and hot at 1.62 V, and slow and fast with the
opposite res and cap) are recorded in doc/crossings.rst, from ``make crossings`` on each block's
shortest bench, misses included.

The real-number model, the sequencer's OpenROAD flow and the datasheet are not built yet, and
their rows stand in signoff/pending with the two unmet rows above.

### CPU time

Each ngspice run uses one thread. The times are wall times of single runs in the same CI run,
with 8 cores shared by the parallel runs, so they are somewhat longer than CPU times.

| bench | simulated time | seconds a run | runs in CI |
|---|---|---|---|
| pump | 5 us | 85 to 102 | 9 (3 corners, and 1.62 V at both temperature ends of each) |
| sequence | 21 us | 394 to 419 | 3 |
| idle | 4 us | 72 | 1 |
| detector | 22 us, detector alone | about 1 | 96 (temperature ends and 30 mismatch samples a corner) |
| core | 3 us, extracted core alone | 17 to 22 | 6 (1.62 V at both temperature ends of each corner) |
| sequencer | Icarus | under 1 | 1 |

A whole ``bash .ci/run`` took 7.7 minutes of wall time and 39 CPU-minutes on 8 cores. No sequence
run comes near 15 minutes, so the sequence bench is not split.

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
`make layout-png` renders doc/pump_core_layout.png, and `make crossings` runs each block's shortest
bench at the corner crossings and writes doc/crossings.rst. The crossings are not run in CI.
`make sweeps` runs the load sweep, the detector's mismatch samples and the sequence trace outside
CI and writes doc/sweeps.rst, and `make datasheet` plots them into doc/datasheet_*.png with gnuplot,
which you install with `apt-get install -y gnuplot-nox`.

## Benches

| bench | what it runs | figures |
|---|---|---|
| benches/pump.sp | supply ramp, enable at 1 us, 200 uA, to 5 us | vout, ripple_mv, wake_us, efficiency_pct over the last 20 cycles |
| benches/sequence.sp | supply ramp with EN low, enable, 200 uA to 1 mA and back, 2 us clock pause, disable and re-enable, supply collapse and ramp with EN high, to 21 us | vout_final, vbulk_main_v, forward_v and rating_margin_v over every device |
| benches/idle.sp | enabled with no load, to 4 us | supply_ua |
| benches/detector.sp | power_good alone, VOUT 2.3 to 2.9 to 2.3 V | trip_rise_v, trip_fall_v |
| benches/core.sp | extracted core alone with its kit capacitors, run state (blocked, VBULK on CBULK), 200 uA, to 3 us | vout, ripple_mv over the last 20 cycles |
| tests/sequencer | Icarus self-checking bench and reset from unknown flop states | failures |

The block benches benches/blocks/booster.sp, benches/blocks/supervisor.sp and
benches/blocks/clock_driver.sp, with benches/detector.sp and benches/core.sp, run through
benches/blocks.toml, a configuration of block rows and crossing corners that CI does not run.

The clock comes from a kit buffer through 50 ohm into 5 pF of line capacitance, EN through 100
ohm, VREF (1.200 V) through 10 kohm. The photodiode load is a current sink from VOUT to a 0.9 V
receiver input with 1 pF and a kit diode across it.

forward_v and rating_margin_v come from scripts/probes.tcl, which lists every terminal pair of
every device under the bench's instance xdut (benches/sequence_probes.*, generated, committed
with it), and scripts/junctions.tcl, which picks the worst. They are judged while VDD is within
90 % of its level, which spans every operating state of the sequence. While the supply collapses
or is below that, the logic is held in reset and the junctions are not judged. The same scripts
print ramp_forward_v, the worst pFET forward voltage over the whole of both up-ramps, and
run_forward_v, the worst in the settled run state at 200 uA. `make probes`
regenerates the lists, and a test fails when they are stale or miss a MOS of ip/*.spice.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists every row, cell and fault of the specification that
is not met or not built yet, each with its reason.
