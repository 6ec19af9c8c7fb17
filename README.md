# crest-stack

crest-stack is a trimmed unity-gain reference buffer, a SKY130 hard macro for a processor's power-management block. It copies a 1.0 to 2.3 V reference from its input pin onto a 10 pF on-die load, and a 6-bit code set in production trims its offset to within 1.0 mV. It runs from the 3.0 to 3.6 V I/O rail with thin-oxide nfet_01v8 and pfet_01v8 devices rated 1.95 V. Every device sits in a stack whose intermediate nodes are pinned by cascode gates, and every NMOS above ground sits in an isolated p-well tied to its source, so that no oxide sees more than 1.95 V while the buffer runs, while it is disabled and while vdd ramps from 0 to 3.6 V in 10 us with vlogic rising with it.

```
 vdd ─┬──────────────┬─────────────────┬──────────────────────┬──────────
      │ midrail      │ bias            │                      │
      │ divider +    │ beta multiplier │ taps: vbn vbp vct vcn2 vcn3
      │ push-pull    │ + start-up, V0  │   vcd vcp1 vcp2 vcp3 │
      │ follower     │                 ▼                      ▼
      │ vmid (on     │   in ─1k─► stage1 ───── o1 ───► stage2 ───┬──► out
      │ when off)    │        (pair, tracking     (cascoded CS,  │   10 pF
      │              │         cascodes, fold)     Miller Cc)    │
      │              │          ▲ fl  fr ▲                       │
      │              │          └ trimdac┘ ◄─ iref 10 µA         │
      │              │   crest_core         ▲ sel, selb          │
      │              └─ ena ── trim_ctrl ◄── trim[5:0], en  (vlogic)
      │                                                          │
      └──────────── out fed back to the inverting input ◄────────┘
```

Each of the four analog blocks is a drawn cell, made by its own gdstk script in `layout/` (`make layout`): crest_midrail, crest_bias, crest_core (the first stage and the trim DAC) and crest_stage2. The trim decoder crest_trim_ctrl is synthesised to standard cells and placed and routed by OpenROAD-flow-scripts, and the benches simulate its gate-level netlist written out in the kit's transistors.

## Results

The table below comes from one `.ci/run` on a clean clone of commit 1bf07dd (26 December 2026) on 8 cores, with an empty HOME. Every configuration ended SIGNOFF PASS. The last whole run, a `.ci/run` on a clean clone of commit 6a0b3b2 (27 December 2026) on 8 cores with an empty HOME and the lock compared, has the same circuits and benches. Every configuration ended SIGNOFF PASS there too, and the datasheet rebuilt from its sign-off tables is the same file, so every figure of this table and of the datasheet reads the same to the printed digit. Every row of `signoff/crest.toml` ran with the four analog blocks (crest_midrail, crest_bias, crest_core and crest_stage2) extracted from their layouts by Magic (capacitance only), and with the trim decoder's gate-level netlist in the kit's transistors. Because that one cell has no layout to extract, signoff's own table calls the stretch rows "on the schematic". The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, high R and C) and fast (ff, 3.6 V, 125 C, low R and C). Stress rows run at 3.6 V, and the cold rows at -40 C and vlogic 1.89 V on the slow and fast processes. Offset, trim and model rows run 20 mismatch samples a corner. The full table, with typical figures, is in the [datasheet](doc/datasheet.md), made from the same run.

| Row | Limit | Worst | Where | Extracted | Status |
|---|---|---|---|---|---|
| Stress, enabled (stress_enabled) | at most 1.95 V | 1.893 V | fast | all four blocks | met |
| Stress, enabled, cold (stress_enabled_cold) | at most 1.95 V | 1.895 V | fast | all four blocks | met |
| Stress, disabled (stress_disabled) | at most 1.95 V | 1.927 V | slow | all four blocks | met |
| Stress, disabled, cold (stress_disabled_cold) | at most 1.95 V | 1.901 V | fast | all four blocks | met |
| Stress, supply ramp (stress_ramp) | at most 1.95 V | 1.913 V | fast, disabled | all four blocks (crest); crest_midrail (crest_midrail) | met |
| Stress, supply ramp, cold (stress_ramp_cold) | at most 1.95 V | 1.891 V | slow | all four blocks | met |
| Offset before trim | -12 to 12 mV | -2.57 mV (range -2.57 to 2.09) | fast, sample 14 | all four blocks | met |
| Trimmed offset over supply | at most 1.0 mV | 0.285 mV | tt, sample 5 | all four blocks | met |
| Trimmed offset over temperature | at most 2.0 mV | 0.342 mV | tt, sample 11 | all four blocks | met |
| Model agreement, chosen code and code 0 | at most 0.2 mV | 0.066 mV (least 0.010) | fast, sample 16 | model against all four blocks | met |
| Open-loop gain | at least 80 dB | 121.5 dB | fast | all four blocks | met |
| Phase margin | at least 55 deg | 75.3 deg | fast | all four blocks (crest); crest_core (crest_core); crest_stage2 (crest_stage2) | met |
| Settling to 1 mV | at most 1000 ns | 374 ns | slow | all four blocks | met |
| Supply current | at most 450 uA | 301.9 uA | tt | all four blocks | met |
| Function, typical | at most 2 mV | 0.224 mV | tt | all four blocks | met |
| Function, every corner | at most 5 mV | 0.246 mV | slow | all four blocks | met |
| Start-up | at most 10 us | 3.38 us | slow | all four blocks (crest); crest_bias (crest_bias) | met |
| Input noise at 10 kHz (stretch) | at most 30 nV/rtHz | 51.4 nV/rtHz (45.6 at tt, 42.4 at slow) | fast | all four blocks | missed, on the pending list (a stretch row gates nothing) |
| PSRR at 100 kHz (stretch) | at least 40 dB | 73.9 dB | slow | all four blocks | met |
| Logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | no corner | RTL in Icarus | met |
| Logic setup and hold slack, 5 % derate | at least 0 ns | 2.52 ns and 6.22 ns | slow and fast Liberty | routed logic | met |
| Logic routing and antenna violations | 0 | 0 | | routed logic | met |

Each drawn block also has a configuration of its own, which checks its DRC (KLayout and Magic) and LVS and holds its locked row with that block extracted and the others from their schematics. All four ended SIGNOFF PASS in the same run: crest_core phase margin 73.6 deg (fast, 381 devices and 27 ports matched), crest_stage2 phase margin 78.2 deg (fast, 53 devices and 10 ports), crest_bias start-up 2.94 us (slow, 68 devices and 15 ports), and crest_midrail supply-ramp stress 1.912 V (fast, disabled, 51 devices and 3 ports). `signoff/crest_schematic.toml`, every block from its schematic with estimated wire loads, ended SIGNOFF PASS too: stress_enabled 1.893 V (fast), stress_disabled 1.914 V (fast), stress_ramp 1.912 V (fast, disabled), their cold rows 1.895, 1.901 and 1.890 V, and supply current 302.5 uA. Three planted faults ran and were caught: the Miller plates drawn and typed at a quarter of their area (phase margin 17.4 deg at fast), the sign bit of the trim code (by the logic bench), and the steering pair's gates swapped in the core's layout (by LVS). The fourth, the V0 divider drawn and typed with two resistors swapped, runs with `--release` only, because it reruns the trim bench on 60 samples. No stress run of any configuration fell back to ngspice's transient operating point.

The run of commit 1bf07dd took 1,884 s of wall time and 13,320 s of user plus system time (`.ci/run` prints both), against CI's stop at 7,200 s, and the run of commit 6a0b3b2 took 2,475 s and 17,795 s. The bench times below come from the run of commit 1bf07dd. The spec check of crest took 1,414 s, and the summed run time of its benches, read from the file times of each run folder, is 11,140 s: trim, which also measures and compares the model, 4,112 s over 60 runs (longest 111 s), stress_off 3,185 s over 5 (longest 694 s), stress_on 1,517 s over 5, ramp 663 s over 20, untrimmed 606 s over 60, and the other benches 1,057 s. By the same count crest_schematic took 1,706 s, crest_core 58 s, crest_bias 108 s, crest_midrail 136 s and crest_stage2 24 s. The extracted blocks cost crest 22 % more than the run of commit 42b09c6, which had only the core drawn (9,151 s). The clean-clone run of commit 1948bb2, whose tree differs, besides documents, only in how crest_midrail.toml takes the other blocks and in how the stress reader tells the kit's files apart, read the same figures to the printed digit in 1,738 s and 12,283 s, and failed crest_midrail's spec check because the other blocks were listed there as cells with no layout (design notes, Drawn blocks). On 2 cores the same CPU time would take 6,600 to 8,500 s of wall time if each run cost there what it cost here, against CI's 7,200 s, so that time stays on the pending list until a 2-core run is made.

`signoff run signoff/crest.toml --release` on a clean clone of commit 562039a, with only the core drawn, passed its spec check (22 of 22 rows) and failed its fault check in 3,644 s. Under the planted V0 divider fault the trim bench stopped on 6 of its 60 samples, on two faults of the model's own, and 45 of the 54 that ran read over 0.2 mV, up to 9.29 mV. Both model faults are mended (design notes, Error model). The same command on the clean clone of commit 1bf07dd, with the four blocks drawn, ended SIGNOFF PASS in 3,599 s (15,656 s of user plus system time): spec 22 of 22 rows with the same figures as the table above, and all three faults caught. Under the V0 divider fault every one of the 60 trim runs ran, and 55 read over 0.2 mV, up to 12.05 mV (slow sample 13).

| CI run | Cores | Wall time | User plus system time | Summed run time of crest |
|---|---|---|---|---|
| commit 6a0b3b2, the same circuits, benches and figures | 8 | 2,475 s | 17,795 s | |
| commit 1bf07dd (this table), four blocks drawn | 8 | 1,884 s | 13,320 s | 11,140 s |
| commit 1948bb2, the same figures, crest_midrail failed | 8 | 1,738 s | 12,283 s | |
| commit 42b09c6, the core drawn | 8 | 1,514 s | 10,832 s | 9,151 s |
| commit 562039a, the same figures before two changes to the model | 8 | 1,924 s | 13,877 s | 11,576 s |
| commit 94f4e9a, before the trim bench took over the model and the stress windows were cut | 8 | 6,418 s | 48,655 s | 41,320 s |
| commit d745daf, beside a release run of the same commit | 8, shared | 6,310 s | | |
| commit b053e69, before the pair-source bleed | 8 | 2,426 s | | |
| commit 0145875, before the model bench, the logic bench and the flow were added | 2 (`taskset -c 0,1`) | 7,807 s | | |

The four analog blocks are drawn, and their areas (signoff's area figure of each cell) sum to 109,824 um2.

| Block | Area | Drawing |
|---|---|---|
| crest_core | 66,052 um2 | The input pair is a common-centroid array with dummies beside its tracking cascodes, the fold sources and the mirror are interdigitated, and the DAC units and its 144 reference units share one array with a ring of dummies. |
| crest_bias | 23,619 um2 | xn1 sits between two pairs of xn2 fingers with dummies, the V0 divider is eight interleaved 16.5 um units, and nine MIM plates decouple the taps. |
| crest_stage2 | 11,198 um2 | The load and its cascode lie side by side in their own wells, the four Miller plates have their bottom plate on out, and o1 runs 3 um of trunk. |
| crest_midrail | 8,955 um2 | The four divider resistors are 32 segments of 122.5 um in the order ABCD DCBA, and each follower's fingers have the width of its diodes. |

Every NMOS whose body is its own source has a p-well pocket, and the pockets of each block share one deep n-well whose ring is on vdd.

| crest_core | crest_bias | crest_stage2 | crest_midrail |
|---|---|---|---|
| ![crest_core layout](doc/img/crest_core_layout.png) | ![crest_bias layout](doc/img/crest_bias_layout.png) | ![crest_stage2 layout](doc/img/crest_stage2_layout.png) | ![crest_midrail layout](doc/img/crest_midrail_layout.png) |

The plots below come from `make plots` (schematic, ngspice 45, no mismatch) on commit 9f10c6c, which differs from the current design by the tail keeper and the pair-source bleed, devices that act only while the buffer is disabled, and by the pair-drain tie, which moves the typical error by 0.4 uV.

| Error against input | Loop gain | Step response | Input noise |
|---|---|---|---|
| ![out - in against the input](doc/img/error_vs_input.png) | ![loop gain](doc/img/loop_gain.png) | ![step](doc/img/step.png) | ![noise](doc/img/noise.png) |

Everything that does not meet its limit, and every part of the specification not built yet, stands in `signoff/pending`, which CI prints. The design failures met so far and their fixes are in `doc/design_notes.md`, the review findings and what covers them in `doc/design_review.rst`, the crossed corners in `doc/corners.md`, the model's records in `doc/model.md` (20 samples at tt made by the trim bench on commit 31bb20e, before the pair-drain tie and two changes to the model's bleed and cascode terms: model within 0.052 mV of the transistors, noise model 0.986 to 0.992 of .noise at 10 kHz; and 1,000 drawn parts: trimmed offset at most 0.310 mV over supply and 0.394 mV over temperature), the output stage's oxide-breakdown record in `doc/breakdown.md` and the mismatch record in `doc/mismatch.md` (200 untrimmed samples at tt: sigma 1.175 mV, worst -4.06 mV; 60 trimmed: worst 0.277 mV over supply and 0.328 mV over temperature; made before the DAC and tail keepers and the pair-source bleed were added, which also changed the order in which ngspice draws each device's mismatch).


## Quick start

You run the buffer's main job, following 1.0, 1.65 and 2.3 V at the typical corner, and print its figures with

```
make typical
```

You run the tests with

```
make test
```

Both need the tools listed below. `make signoff` runs the whole sign-off on the six configurations, and `.ci/run` runs what CI runs. Longer records run outside CI: `make crossings` (the crossed corners, `doc/corners.md`), `make mismatch` (200 untrimmed and 60 trimmed samples, `doc/mismatch.md`), `make model-records` (the trim bench on 20 samples with its noise runs, and the model's records of 1,000 drawn parts, `doc/model.md`), `make margins` (VDS - VDSAT of the signal path), `make breakdown` (a gate-to-drain resistor of 1 kOhm to 1 MOhm on each output-stage device at tt, `doc/breakdown.md`) and `make plots`. `make datasheet DATASHEET_SIGNOFF=<run>/build/signoff DATASHEET_RUN="..."` writes `doc/datasheet.md` from the sign-off tables of a run.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list. |
| ngspice 45 and libngspice | every simulation, and the trim search (one ngspice process a mismatch sample) |
| Yosys with read_slang | synthesis of `rtl/trim_ctrl.sv` to sky130_fd_sc_hd cells |
| Icarus Verilog 13 | the logic's testbench and reset test (`make logic-bench`) |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD | place and route of the logic on sky130hd, timed at slow and fast (`make flow`) |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard cells of the logic |
| Magic, netgen and KLayout | DRC, LVS and extraction of the four drawn blocks, run by `signoff` |
| Python 3.11, numpy, pytest, gdstk | the measurements, the trim search, the layout scripts and their tests; matplotlib for the plots and the mismatch record, and the klayout module of `$PYTHON_EXE` for the layout picture |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | I/O rail |
| vss | ground | 0 V | substrate and ground |
| vlogic | supply | 1.71 to 1.89 V | logic rail; it only sources current into the macro |
| in | input | 1.0 to 2.3 V | reference |
| out | output | 1.0 to 2.3 V | copy of in, for a 10 pF on-die load |
| iref | input | 10 uA into the pin | zero-TC current for the trim DAC |
| trim[5:0] | input | vlogic | two's-complement trim code, -32 to +31; a higher code raises out |
| en | input | vlogic | high enables the buffer |

en and trim[5:0] have pull-downs of about 3.8 uA, so a floating pin reads as 0. With en low, en floating or vlogic absent, the bias stops, out is parked at vmid through 200 kOhm, and o1 is clamped to vss. While vdd ramps, vlogic must rise with it, never below the lower of vdd and its own level, and en must be set low before vlogic is removed. A 10 us vdd ramp with vlogic absent or lagging, a 1 us ramp, and removing vlogic while the buffer is enabled each put more than 1.95 V across devices of the bias, the core or the output stage. The logic pins reach the standard cells through 100 kOhm filters, which keep the cells' edges slow enough for the 1.95 V rating.

## Trimming

`crest/trim.py` trims a part as a tester would. It reads out against the known input at 27 C, 3.3 V and 1.65 V, makes six signed decisions over the code, then reads the neighbouring code across the last sign change and keeps the code with the smaller error. One code step moves out by about 0.48 mV at tt. The trim bench (`python3 -m crest.trim_bench`, run by `signoff` on every sample at the three corners) runs that search in one ngspice session on the sample's whole netlist, with one operating point a reading. It then reads the trimmed part and the part at code 0 at 1.0, 1.65 and 2.3 V over supply and temperature, from one DC sweep a temperature and code, in which each point starts from the one before.

## Error model

`crest/model.py` predicts out - in of a part from the threshold shift of each of its devices (the kit's mismatch of nfet_01v8 and pfet_01v8 is a threshold shift alone) and the equations of the first stage: the pair, with its tracking cascodes, the fold sources, fold cascodes, mirror and pull-ups as currents into the fold nodes, and each DAC bit's own current on the side that its sel bit picks. Each current reaches out through the fold gains measured at that very grid point, so the finite loop gain, the supply and the temperature act through each point's own operating values. The trim bench reads every parameter in the same session in which it trims the part (each device's delvto, and its gm, gds, gmbs, id, vth, vds and vdsat at every grid point of both codes), writes them to model.json in its run folder, and prints the largest |model - transistors| over the 27 points at code 0 (code0_mv), at the chosen code, and the larger of the two (model_error_mv, the figure of model_agreement). The transistors' output is the reference of that comparison alone, and the model never reads it. The bench also prints the model's offset at code 0 split by device group.

The noise model takes each device's channel noise from the kit's own form with its gm, gmbs, gds, ID and VDSAT, and its flicker noise with the kit's slopes, its level set from .noise at 1 kHz. `make model-records` runs the trim bench on 20 samples at tt with .noise at 1, 10 and 100 kHz, and writes from the model the records that are too long for CI (`doc/model.md`): model against transistors, the error against input, the noise spectrum, and the trimmed offset of 1,000 parts drawn from the kit's mismatch sigma.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block (`crest_midrail`, `crest_bias`, `crest_core`, `crest_stage2`), and `crest.spice`, which only wires them; `crest_trimdac.spice` is written by `crest/dac_netlist.py` (`make dac`) |
| `layout/` | one gdstk script a drawn block and `draw.py`, the device drawing that they share (`make layout`), and the pictures (`make layout-png`) |
| `rtl/`, `synth/` | the trim logic and its Yosys script; `crest/logic_netlist.py` turns the gate netlist into kit transistors (`make logic`) |
| `flow/` | the logic's flow settings, constraints and timing report, run by `crest/flow.py` (`make flow`) |
| `benches/` | the sign-off decks, `harness.inc` with the pin drive and load of `pins.inc`, the block benches (`make blocks`), the plot decks and the logic's testbenches (`benches/logic/`) |
| `crest/` | gm/ID tables (`make gmid`), corners read from the locked limits, stress measurement, the libngspice session, trim search and bench, the error and noise model and its records, mismatch record, crossings, breakdown record, plots and datasheet |
| `signoff/` | the six configurations, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design-review table, the corner, mismatch, model and breakdown records, and the plots |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` (two circuit, one layout, one logic) |
