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

It runs three jobs at once (`CROSSINGS_JOBS`), and `--schematic` simulates the core from its schematic instead of its layout. The recorded run below took 55 minutes with six jobs. Each run leaves its log in `build/crossings/` (one a crossing and bench) and its run folder under `build/crossings/runs/`, without the waveforms. The summary goes to `build/crossings/summary.md`. You repeat part of it with `python3 -m crest.crossings --only CROSSING --bench BENCH`, and `--summarize` rebuilds the summary from the logs without running anything.

The benches run through `signoff sim`, which judges each row against the specification's limit. Temperature, vdd and vlogic are set with one `--at` each (a comma in `--at` makes a sweep):

```
signoff sim -j 1 signoff/crest.toml stress_off --corner slow --at vdd=3.6 --at temp=125 --at vlogic=1.89
```

`signoff sim` cannot set R and C apart from a corner. For the R and C crossings the target writes `build/crossings/crossings.toml`, which includes `signoff/crest.toml` and adds one corner for each such crossing (ss with low R and C, ff with high R and C), and runs the benches at that corner. Note that `--at` replaces each row's own condition, so at a crossing the stress rows run at the crossing's vdd and not at 3.6 V. The R and C crossings set vdd alone, so their cold stress rows also run at -40 C and vlogic 1.89 V.

The block benches have no rows in the limits. They run from top decks that `crest/corners.py` writes, and a run is met when the bench's own windows hold: the DAC is monotonic, the stage-1 stack windows have no miss, and the midrail holds vmid within 30 mV over -10 to +10 uA at no more than 40 uA.

## Results

The table below is the summary of one `make crossings` run of 25 December 2026 on commit 0145875 (`python3 -m crest.crossings --jobs 6 --schematic`, 55 minutes on 6 cores, schematic of every block, ngspice 45). Each cell holds the worst verdict of the bench's rows at that crossing and its figure. Rows that the limits hold at tt alone (function_typical, supply_current) are left out at the other crossings. In all, 270 rows and block checks were met and 22 missed: 20 of the misses are stage-1 window checks of the block bench, and 2 are stress rows.

270 met, 22 missed, 0 not measured.

| Crossing | function | gain | loop | step | startup | stress_on | stress_off | ramp | dac | stage1 | midrail |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_tm40_v3p0_l1p71 | met, 0.246559 mV | met, 128.66 dB | met, 84.0553 deg | met, 356.268 ns | met, 2.86183 us | met, 1.7184 V | met, 1.7208 V | met, 1.7101 V | met, monotonic yes | missed, window misses 12 | met, misses 0 |
| ss_tm40_v3p0_l1p89 | met, 0.239607 mV | met, 128.061 dB | met, 83.9868 deg | met, 348.205 ns | met, 2.72708 us | met, 1.8941 V | met, 1.8972 V | met, 1.8901 V | met, monotonic yes | missed, window misses 7 | met, misses 0 |
| ss_tm40_v3p6_l1p71 | met, 0.231043 mV | met, 126.963 dB | met, 84.3903 deg | met, 343.57 ns | met, 2.95176 us | met, 1.8307 V | met, 1.9445 V | met, 1.9145 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ss_tm40_v3p6_l1p89 | met, 0.229821 mV | met, 127.292 dB | met, 84.2467 deg | met, 341.19 ns | met, 2.82069 us | met, 1.8941 V | met, 1.9476 V | met, 1.9181 V | met, monotonic yes | missed, window misses 14 | met, misses 0 |
| ss_t125_v3p0_l1p71 | met, 0.26389 mV | met, 117.934 dB | met, 82.6154 deg | met, 331.393 ns | met, 3.07008 us | met, 1.7441 V | met, 1.7184 V | met, 1.7101 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ss_t125_v3p0_l1p89 | met, 0.259225 mV | met, 122.52 dB | met, 82.31 deg | met, 330.798 ns | met, 2.86845 us | met, 1.8929 V | met, 1.8993 V | met, 1.89 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ss_t125_v3p6_l1p71 | met, 0.245445 mV | met, 123.815 dB | met, 82.7222 deg | met, 324.275 ns | met, 3.00193 us | met, 1.8313 V | met, 1.9012 V | met, 1.8598 V | met, monotonic yes | missed, window misses 1 | met, misses 0 |
| ss_t125_v3p6_l1p89 | met, 0.24635 mV | met, 123.899 dB | met, 82.633 deg | met, 323.785 ns | met, 2.85321 us | met, 1.8929 V | met, 1.95 V | met, 1.9044 V | met, monotonic yes | missed, window misses 1 | met, misses 0 |
| ff_tm40_v3p0_l1p71 | met, 0.202186 mV | met, 125.792 dB | met, 78.4645 deg | met, 179.916 ns | met, 1.78284 us | met, 1.7157 V | met, 1.723 V | met, 1.7349 V | met, monotonic yes | missed, window misses 11 | met, misses 0 |
| ff_tm40_v3p0_l1p89 | met, 0.20169 mV | met, 126.514 dB | met, 78.6137 deg | met, 178.033 ns | met, 1.71353 us | met, 1.8951 V | met, 1.899 V | met, 1.89 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ff_tm40_v3p6_l1p71 | met, 0.189523 mV | met, 125.958 dB | met, 79.4248 deg | met, 178.49 ns | met, 1.85293 us | met, 1.8306 V | met, 1.9385 V | met, 1.8255 V | met, monotonic yes | missed, window misses 6 | met, misses 0 |
| ff_tm40_v3p6_l1p89 | met, 0.189681 mV | met, 125.833 dB | met, 79.3478 deg | met, 176.799 ns | met, 1.78834 us | met, 1.8951 V | met, 1.9421 V | met, 1.89 V | met, monotonic yes | missed, window misses 9 | met, misses 0 |
| ff_t125_v3p0_l1p71 | met, 0.21441 mV | met, 113.532 dB | met, 76.1231 deg | met, 143.634 ns | met, 2.12433 us | met, 1.7762 V | met, 1.7398 V | met, 1.7476 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ff_t125_v3p0_l1p89 | met, 0.209279 mV | met, 118.1 dB | met, 76.1052 deg | met, 142.663 ns | met, 1.98337 us | met, 1.8925 V | met, 1.9009 V | met, 1.89 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ff_t125_v3p6_l1p71 | met, 0.19816 mV | met, 120.961 dB | met, 77.0301 deg | met, 143.036 ns | met, 2.05394 us | met, 1.8325 V | met, 1.9061 V | met, 1.8737 V | met, monotonic yes | missed, window misses 1 | met, misses 0 |
| ff_t125_v3p6_l1p89 | met, 0.198637 mV | met, 121.043 dB | met, 76.962 deg | met, 141.844 ns | met, 1.96517 us | met, 1.8925 V | met, 1.9118 V | met, 1.9099 V | met, monotonic yes | missed, window misses 1 | met, misses 0 |
| ss_low_rc_v3p0 | met, 0.190574 mV | met, 130.117 dB | met, 78.4455 deg | met, 178.124 ns | met, 1.77931 us | met, 1.7223 V | met, 1.7248 V | met, 1.7802 V | met, monotonic yes | missed, window misses 14 | met, misses 0 |
| ss_low_rc_v3p6 | met, 0.178601 mV | met, 127.568 dB | met, 79.4062 deg | met, 175.365 ns | met, 1.8391 us | met, 1.834 V | met, 1.8929 V | met, 1.8289 V | met, monotonic yes | missed, window misses 10 | met, misses 0 |
| ff_high_rc_v3p0 | met, 0.276679 mV | met, 121.169 dB | met, 81.9735 deg | met, 345.384 ns | met, 2.83009 us | met, 1.8915 V | met, 1.8987 V | met, 1.89 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |
| ff_high_rc_v3p6 | met, 0.260914 mV | met, 122.814 dB | met, 82.3551 deg | met, 336.686 ns | met, 2.8153 us | met, 1.8915 V | missed, 2.0116 V | missed, 1.9635 V | met, monotonic yes | met, window misses 0 | met, misses 0 |
| tt_t125_v3p0 | met, 0.238108 mV | met, 118.48 dB | met, 79.4609 deg | met, 244.066 ns | met, 2.46992 us | met, 1.8031 V | met, 1.8111 V | met, 1.8 V | met, monotonic yes | missed, window misses 5 | met, misses 0 |

## Misses

**Tail cascode at the enable edge, ff with high R and C, -40 C, 3.6 V.** The run above read stress_disabled_cold 2.0116 V and stress_ramp_cold 1.9635 V (disabled ramp, in 2.3 V), both on VDS of the core's tail cascode xmtc about 1.2 us after the enable edge. While disabled, the pair source s rested near in, and when the tail started, t fell to its running level within 0.1 us while s took about 0.5 us to come down through the pair's large source capacitance. A bleed on s, switched by t, now holds s near its running level while the tail is stopped (see Mid-rail and edges in the design notes). You repeat the crossing with

```
python3 -m crest.crossings --only ff_high_rc_v3p6 --bench stress_off --jobs 1
python3 -m crest.crossings --only ff_high_rc_v3p6 --bench ramp --jobs 1
```

With `--schematic` the first command simulates the core from its schematic. The crossing then reads as below (ngspice 45, one job).

| Run | Core | stress_disabled or stress_ramp (125 C) | Cold row (-40 C) | Worst device of the cold row | Time |
|---|---|---|---|---|---|
| stress_off, before the bleed | extracted | 1.913 V | 1.9884 V | xmtc, 1.56 us after the enable edge | 14 min |
| stress_off, before the bleed | schematic | 1.9102 V | 2.0161 V | xmtc, 1.26 us after the enable edge | 6 min |
| stress_off | extracted | 1.913 V | 1.9224 V | xm3b, at the disable edge, in 1.0 V | 18 min |
| stress_off | schematic | 1.9102 V | 1.913 V | xm3b, at the disable edge, in 1.0 V | 7 min |
| ramp | extracted | 1.8919 V | 1.8905 V | xmdn of the bias, the logic rail | 10 min |
| ramp | schematic | 1.8919 V | 1.89 V | the logic rail | 4 min |

The "before" rows are the design with the tail keeper and without the bleed, which is why they differ from the table above. With the bleed, the 500 ps enable transient of the cold condition puts 1.675 V on xmtc (schematic, in 2.3 V). The other crossings have not been run again with the bleed.

**stage1 windows.** The stage-1 block bench marks three of its design windows at most crossings: the pair's VDS at 0.07 to 0.09 V against 0.1 V, F - D at 0.09 to 0.27 V at in 2.3 V against 0.15 V at 3.0 V, and X under its 2.45 V window at 3.0 V (2.33 to 2.42 V). These are the saturation margins of the pending list (see Saturation margins in the design notes). The gain, loop, step and function rows are met at every crossing.

**Earlier run.** The crossings were first run before the noise sizing, the new taps and the tap-leg keepers (82 minutes, 3 jobs), when stress_off missed at every crossing with vdd 3.6 V (1.95 to 2.13 V) on the bias tap-leg cascodes and stress_on missed at ss, -40 C, 3.6 V (1.958 V on xmpc). The keepers on the tap legs and the X replica mended both.
