# Block benches

These testbenches check the trim DAC, the stage-1 stack and the midrail on their own, with plain ngspice and outside the sign-off runs of the buffer. Each bench file holds the circuit and its measurements but no models, so a small top deck selects the corner and includes it.

## Running

You run every bench at every corner with

```
make blocks
```

The target needs `make logic` (it builds `build/logic/trim_ctrl.spice` when needed), `ngspice` on the path and `PDK_ROOT` set. It writes one top deck and one log a run into `build/blocks/` and prints the reports at the end. A run that fails, stops before its report or prints an error or NaN stops the target, and its output is left in `build/blocks/<run>.run`.

The top decks stay next to the logs, so you can repeat one run by hand from that folder:

```
cd build/blocks
ROOT=$PWD/../.. ngspice -b -D corner=slow dac_slow.sp
```

`ROOT` is the project root, and `-D corner=` only names the run in the report. The top decks are written by `python3 -m crest.corners deck`, which takes the process, temperature, vdd, vlogic and the resistor and capacitor corners from `signoff/crest.limits.toml`, so the block runs see the same models as the sign-off. The combined library has no section that joins ss or ff FETs with high or low R and C, so the deck includes the model files one by one. You write one by hand with

```
python3 -m crest.corners deck slow --at temp=125 --title 'crest-stack dac bench, slow_hot' \
    --include $PWD/benches/blocks/dac.sp --out build/blocks/dac_slow_hot.sp
```

For a mismatch sample, you add `--seed N`. A given seed gives the same sample on every run.

## Corners

The runs tt, slow and fast are the corners of the locked limits. The crossings are those corners with the conditions below changed, set in `mk/blocks.mk`.

| Run | Corner | Changed | Benches |
|---|---|---|---|
| tt, slow, fast | as locked | | all three |
| slow_hot | slow | 125 C | stage1, midrail |
| fast_cold | fast | -40 C | stage1, midrail |
| fast_low | fast | vdd 3.0 V | midrail |
| slow_low_rc | slow | low R and C | midrail |
| fast_high_rc | fast | high R and C | midrail |
| tt_seed1 to tt_seed20 | tt with mismatch | | dac |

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

## Midrail (midrail.sp)

The bench holds the midrail alone with a 30 fF wire load and sweeps a current into vmid from -10 to +10 uA (positive into vmid, so the follower sinks it). It prints vmid at no load against vdd/2, vmid at both ends of the sweep, the largest move from the no-load level (limit 30 mV), the supply current with no load and at its largest (limit 40 uA) and the largest VDS of both followers (limit 1.95 V). The last line gives the count of misses.
