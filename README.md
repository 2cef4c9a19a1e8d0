# boapump

boapump is a SKY130 voltage doubler that biases the PIN photodiode of an optical-link receiver from
the 1.8 V rail. It delivers at least 2.75 V at 200 uA and wakes within 3 us. No pFET junction is
forward-biased while it wakes, runs and sleeps, because the shared n-well VBULK of its pFET
switches is pumped to 2VDD by a dedicated nMOS booster before the main pump is clocked (dedicated
bulk pumping and blocking, after "CMOS cross-coupled charge pump with improved latch-up
immunity", IEICE Electronics Express, 2009, sections 2 and 3).

```
             EN   CLK  VREF
              |    |    |
        +-----v----v--+ |        +--------------+
 RSTB <-+ supervisor  | |        | power_good   +--> PGOOD
        +-------------+ |        +------^-------+
        +---------------v-+             |
        | sequencer       | MAIN MAINB  |
        | (SystemVerilog, +--------+    |
        |  d_cosim)       | AUX AUXB AUXD, BLOCK HOLD REST
        +-----------------+        |    |
              +--------------------v----+----+       CL, CR 20 pF
              | clock_driver x5            |      CA 5 pF, CD 1 pF
              +-------------+--------------+
                            v
   +--------------------------------------------+    VOUT   COUT 100 pF
   | pump_core: ML1-ML4, MR1-MR4, level shifter,+----------> photodiode
   | hold switch, rest tie, last driver stages  |
   +----------------------+---------------------+
                          | VBULK  CBULK 10 pF
                +---------+---------+
                | bulk_booster      |
                +-------------------+
```

## Results

RESULTS_TABLE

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
bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which lists every row, cell and fault of the specification that
is not met or not built yet, each with its reason.
