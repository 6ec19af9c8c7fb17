# Block benches

These two testbenches check the trim DAC and the stage-1 stack on their own, with plain ngspice and outside the sign-off runs of the buffer. Each bench file holds the circuit and its measurements but no models, so a small top deck selects the corner and includes it.

## Running

You run both benches at every corner with

```
make blocks
```

The target needs `make logic` (it builds `build/logic/trim_ctrl.spice` when needed), `ngspice` on the path and `PDK_ROOT` set. It writes one top deck and one log a run into `build/blocks/` and prints the reports at the end. A run that fails, stops before its report or prints an error or NaN stops the target, and its output is left in `build/blocks/<run>.run`.

The top decks stay next to the logs, so you can repeat one run by hand from that folder:

```
cd build/blocks
ROOT=$PWD/../.. ngspice -b -D corner=ss dac_ss.sp
```

`ROOT` is the project root, and `-D corner=` only names the run in the report. A top deck of your own looks like the one below. Its `.lib` line must stay in the top deck, because ngspice expands `$PDK_ROOT` in a `.lib` line of the top deck but not in an included file.

```
crest-stack dac bench, ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=3.0 vlogic=1.71
.include $ROOT/benches/blocks/dac.sp
.end
```

For a mismatch sample, you add `.param MC_MM_SWITCH=1` and `.option seed=N` after the `.lib` line. A given seed gives the same sample on every run.

## Corners

| Run | Models | Temperature | vdd | vlogic | Benches |
|---|---|---|---|---|---|
| tt | tt | 27 C | 3.3 V | 1.8 V | both |
| ss | ss | -40 C | 3.0 V | 1.71 V | both |
| ff | ff | 125 C | 3.6 V | 1.89 V | both |
| ss_hot | ss | 125 C | 3.0 V | 1.71 V | stage1 |
| ff_cold | ff | -40 C | 3.6 V | 1.89 V | stage1 |
| tt_seed1 to tt_seed20 | tt with mismatch | 27 C | 3.3 V | 1.8 V | dac |

## Trim DAC (dac.sp)

The DAC is driven from ideal sources: 10 uA into iref, fl and fr held at 2.2 V, vcd at 1.05 V, vcn2 at 1.5 V, dis low, and sel/selb at 1.8 V and 0. The code u runs from 0 to 63 in offset binary (sel_k is bit k of u) and is set with `alter`, one operating point a code. The bench reads I(fr) - I(fl) from the currents of the two sources.

| Line | Meaning |
|---|---|
| mean LSB | (I(63) - I(0)) / 63 in nA. One code step moves one unit from fl to fr, so the LSB is two unit currents. |
| carry u to u+1 DNL | step / LSB - 1 at every odd u, where more than one bit changes |
| worst carry DNL | largest magnitude over the carries, with its sign and carry |
| monotonic | whether every one of the 63 steps is positive, with the smallest step in LSB |
| switch nodes | bl, br and a0 to a5 at codes 0 and 63 in V, against a window of 0.3 to 1.0 V |

`make blocks` also reads the 20 mismatch samples and writes `build/blocks/dac_mismatch.log`. It gives the worst carry DNL over the samples, the mean and sigma of the 31 to 32 carry, and the unit sigma this implies. The 31 to 32 carry exchanges all 63 units, so its sigma in LSB is sqrt(63) times the unit sigma(dI/I). The summary fails when all samples give the same carry, because mismatch is then not active.

## Stage-1 stack (stage1.sp)

The bench places the whole buffer (`crest` from `cells/crest.spice` with the bias, midrail, stage-2, DAC and trim logic) in `benches/harness.inc`, so stage 1 sees its real bias taps and the stage-2 load with out closed back to inn. The code is 0, the load is 10 pF of MIM and the input comes from a source through 1 kOhm. A dc sweep sets vin to 1.0, 1.65 and 2.3 V.

The report is a table in volts, one row a node or difference and one column an input level, and a `*` follows every value outside its window.

| Row | Nodes | Window |
|---|---|---|
| pair VDS1 | da - s, db - s | at least 0.1 V |
| tail sink VDS | t | 0.15 V to s - 0.15 V |
| F - D | fr - da, fl - db | 0.15 to 1.8 V |
| X | xs2.x | 2.45 to 2.8 V |
| stage-2 CS drain | xs2.cs | 0.5 to 0.7 V |

The rows in, out, s, fl, fr, yl, yr, o1, xbias.v0 and vmid are printed without a window. The last line gives the count of misses.
