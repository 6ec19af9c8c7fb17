# Corners and crossings

The sign-off runs every row at the three corners of the locked limits, and the stress rows again at -40 C with vlogic 1.89 V on the slow and fast processes. The crossings below are the other combinations that the specification's ranges allow. They are too long for CI, so they run once with `make crossings` and are recorded here.

| Corner | Process | R and C | vdd | Temperature | vlogic |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C | 1.8 V |
| slow | ss | high | 3.0 V | -40 C | 1.71 V |
| fast | ff | low | 3.6 V | 125 C | 1.89 V |

Every project run takes these corners from `signoff/crest.limits.toml` through `crest/corners.py`: the block benches (`make blocks`), the plots (`make plots`), the gm/ID tables (`make gmid`) and the crossings. A crossing is a corner with some conditions changed on top.

## Crossings

| Crossings | Corner | Changed |
|---|---|---|
| ss_tm40_v3p0_l1p71 to ss_t125_v3p6_l1p89 | slow | temperature -40 and 125 C, vdd 3.0 and 3.6 V, vlogic 1.71 and 1.89 V (8 runs) |
| ff_tm40_v3p0_l1p71 to ff_t125_v3p6_l1p89 | fast | the same 8 combinations |
| ss_low_rc_v3p0, ss_low_rc_v3p6 | slow | low R and C, vdd 3.0 and 3.6 V |
| ff_high_rc_v3p0, ff_high_rc_v3p6 | fast | high R and C, vdd 3.0 and 3.6 V |
| tt_t125_v3p0 | tt | 125 C, vdd 3.0 V |

At each crossing the target runs the function, gain, loop, step, startup, stress_on, stress_off and ramp benches, and the three block benches (dac, stage1, midrail).

## Running

You run every crossing with

```
make crossings
```

It runs three jobs at once and took 82 minutes on 8 cores. Each run leaves its log in `build/crossings/` (one a crossing and bench) and its run folder under `build/crossings/runs/`, without the waveforms. The summary goes to `build/crossings/summary.md`. You repeat part of it with `python3 -m crest.crossings --only CROSSING --bench BENCH`, and `--summarize` rebuilds the summary from the logs without running anything.

The benches run through `signoff sim`, which judges each row against the specification's limit. Temperature, vdd and vlogic are set with one `--at` each (a comma in `--at` makes a sweep):

```
signoff sim -j 1 signoff/crest.toml stress_off --corner slow --at vdd=3.6 --at temp=125 --at vlogic=1.89
```

`signoff sim` cannot set R and C apart from a corner. For the R and C crossings the target writes `build/crossings/crossings.toml`, which includes `signoff/crest.toml` and adds one corner for each such crossing (ss with low R and C, ff with high R and C), and runs the benches at that corner. Note that `--at` replaces each row's own condition, so at a crossing the stress rows run at the crossing's vdd and not at 3.6 V. The R and C crossings set vdd alone, so their cold stress rows also run at -40 C and vlogic 1.89 V.

The block benches have no rows in the limits. They run from top decks that `crest/corners.py` writes, and a run is met when the bench's own windows hold: the DAC is monotonic, the stage-1 stack windows have no miss, and the midrail holds vmid within 30 mV over -10 to +10 uA at no more than 40 uA.

## Results

The table below is the summary of one `make crossings` run of 25 December 2026 (three jobs, 82 minutes, schematic, ngspice 45). Note that this run predates three later changes, so it describes an earlier design: the signal-path sizing for noise with its new taps (vcn3, vcp2) and X replica, the keepers on the bias tap legs, and the shorter fine windows of the stress benches. The misses of stress_off at 3.6 V and of stress_on at ss, -40 C below are the ones those changes address. The crossings have not been run again on the current design, so they stay on the pending list. Each cell holds the worst verdict of the bench's rows at that crossing and its figure. Rows that the limits hold at tt alone (function_typical, supply_current) are left out at the other crossings.

| Crossing | function | gain | loop | step | startup | stress_on | stress_off | ramp | dac | stage1 | midrail |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_tm40_v3p0_l1p71 | met, 0.230166 mV | met, 123.692 dB | met, 82.3975 deg | met, 297.226 ns | met, 2.74476 us | met, 1.7184 V | met, 1.8206 V | met, 1.7102 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ss_tm40_v3p0_l1p89 | met, 0.226569 mV | met, 123.163 dB | met, 82.429 deg | met, 291.246 ns | met, 2.61273 us | met, 1.8941 V | met, 1.8971 V | met, 1.8901 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ss_tm40_v3p6_l1p71 | met, 0.217524 mV | met, 122.961 dB | met, 83.9316 deg | met, 282.7 ns | met, 2.89832 us | met, 1.8867 V | missed, 2.073 V | met, 1.8727 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ss_tm40_v3p6_l1p89 | met, 0.217407 mV | met, 122.895 dB | met, 83.808 deg | met, 281.481 ns | met, 2.78421 us | missed, 1.9575 V | missed, 2.1128 V | met, 1.9435 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ss_t125_v3p0_l1p71 | not measured | met, 112.254 dB | met, 80.1624 deg | met, 252.949 ns | met, 2.65168 us | met, 1.713 V | met, 1.7178 V | met, 1.7101 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ss_t125_v3p0_l1p89 | not measured | met, 112.576 dB | met, 80.2689 deg | met, 252.625 ns | met, 2.49168 us | met, 1.8929 V | met, 1.8982 V | met, 1.8901 V | met, monotonic yes | missed, window misses 3 | met, misses 0 |
| ss_t125_v3p6_l1p71 | not measured | met, 112.985 dB | met, 81.2622 deg | met, 246.196 ns | met, 2.79763 us | met, 1.8338 V | missed, 2.0154 V | met, 1.8879 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ss_t125_v3p6_l1p89 | not measured | met, 112.98 dB | met, 81.1835 deg | met, 245.977 ns | met, 2.64585 us | met, 1.8929 V | missed, 2.0244 V | met, 1.9116 V | met, monotonic yes | missed, window misses 8 | met, misses 0 |
| ff_tm40_v3p0_l1p71 | met, 0.246053 mV | met, 121.373 dB | met, 77.9125 deg | met, 184.177 ns | met, 1.76093 us | met, 1.7157 V | met, 1.8412 V | met, 1.7101 V | met, monotonic yes | missed, window misses 8 | met, misses 0 |
| ff_tm40_v3p0_l1p89 | met, 0.246585 mV | met, 121.324 dB | met, 77.8522 deg | met, 183.854 ns | met, 1.70625 us | met, 1.8951 V | met, 1.899 V | met, 1.8901 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ff_tm40_v3p6_l1p71 | met, 0.232487 mV | met, 121.307 dB | met, 79.308 deg | met, 175.078 ns | met, 1.83939 us | met, 1.8504 V | missed, 2.0977 V | met, 1.8352 V | met, monotonic yes | missed, window misses 7 | met, misses 0 |
| ff_tm40_v3p6_l1p89 | met, 0.232968 mV | met, 121.189 dB | met, 79.1623 deg | met, 174.823 ns | met, 1.78582 us | met, 1.9218 V | missed, 2.1315 V | met, 1.9067 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ff_t125_v3p0_l1p71 | not measured | met, 108.58 dB | met, 74.3485 deg | met, 149.257 ns | met, 1.64951 us | met, 1.7131 V | met, 1.7203 V | met, 1.7101 V | met, monotonic yes | missed, window misses 7 | met, misses 0 |
| ff_t125_v3p0_l1p89 | not measured | met, 110.095 dB | met, 74.834 deg | met, 148.934 ns | met, 1.56171 us | met, 1.8925 V | met, 1.9008 V | met, 1.8901 V | met, monotonic yes | missed, window misses 3 | met, misses 0 |
| ff_t125_v3p6_l1p71 | not measured | met, 110.583 dB | met, 75.7795 deg | met, 145.327 ns | met, 1.74994 us | met, 1.8346 V | met, 1.9388 V | met, 1.9004 V | met, monotonic yes | missed, window misses 3 | met, misses 0 |
| ff_t125_v3p6_l1p89 | not measured | met, 110.596 dB | met, 75.7069 deg | met, 145.136 ns | met, 1.66379 us | met, 1.8925 V | missed, 1.9612 V | met, 1.9245 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ss_low_rc_v3p0 | met, 0.177095 mV | met, 123.341 dB | met, 78.4121 deg | met, 166.947 ns | met, 1.72328 us | met, 1.7224 V | met, 1.8284 V | met, 1.7103 V | met, monotonic yes | missed, window misses 4 | met, misses 0 |
| ss_low_rc_v3p6 | met, 0.166995 mV | met, 121.333 dB | met, 79.7588 deg | met, 158.728 ns | met, 1.79018 us | missed, 1.9507 V | missed, 2.0782 V | met, 1.8686 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ff_high_rc_v3p0 | met, 0.207419 mV | met, 113.253 dB | met, 80.0588 deg | met, 276.512 ns | met, 2.50763 us | met, 1.8915 V | met, 1.8984 V | met, 1.89 V | met, monotonic yes | missed, window misses 3 | met, misses 0 |
| ff_high_rc_v3p6 | met, 0.173814 mV | met, 114.555 dB | met, 81.0941 deg | met, 268.538 ns | met, 2.64779 us | met, 1.8915 V | missed, 1.9517 V | met, 1.9071 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| tt_t125_v3p0 | not measured | met, 111.454 dB | met, 77.7353 deg | met, 199.77 ns | met, 1.98485 us | met, 1.8031 V | met, 1.8091 V | met, 1.8001 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |

In all, 240 rows were met, 42 missed and 10 not measured.

## Misses

**stress_off at 3.6 V.** The disabled stress row misses at every crossing with vdd 3.6 V except ff at 125 C with vlogic 1.71 V (1.939 V), with 1.95 to 2.13 V. The worst device is a cascode of a bias tap branch (xpdc, xptc or xp1c in crest_bias) in the 2 us after an enable edge, or after vlogic returns, which the bench runs at 100 ps steps. While disabled, the lower cascode of the branch rests on leakage with its drain at vss, and when the bias core starts the upper cascode's source rises to vmid + VSG a few ns before the lower cascode's source follows. At ss, 125 C and 3.6 V the core's xmt reads 2.02 V at the same moment. At 3.0 V every stress_off run is met (1.72 to 1.90 V). The logic, the disable path and the midrail stay at 1.90 V or less at every crossing.

**stress_on at ss, -40 C, 3.6 V.** The output cascode xs2.xmpc reads 1.958 V with vlogic 1.89 V (1.951 V with low R and C), because X sits above V0 at -40 C (the review's DR-17).

**stage1 windows.** The stage-1 bench marks the stage-2 CS drain above its 0.5 to 0.7 V window at every crossing (0.76 to 0.83 V, also at tt), and F - D just under 0.15 V at vin 2.3 V at some crossings. The gain, loop, step and function rows are met there.

**function, not measured.** At 125 C the function error is 0.004 to 0.058 mV, and signoff declines to judge a figure that small against a 5 mV limit, since it looks as if printed without its unit's prefix. The function bench now has `as_printed = ["error_mv"]` in `signoff/crest.toml`, which also covers the fast corner in CI (0.0247 mV).
