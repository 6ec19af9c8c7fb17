# crest-stack

crest-stack is a trimmed unity-gain reference buffer, a SKY130 hard macro for a processor's power-management block. It copies a 1.0 to 2.3 V reference from its input pin onto a 10 pF on-die load, and a 6-bit code set in production trims its offset to within 1.0 mV. It runs from the 3.0 to 3.6 V I/O rail with thin-oxide nfet_01v8 and pfet_01v8 devices rated 1.95 V. Every device sits in a stack whose intermediate nodes are pinned by cascode gates, and every NMOS above ground sits in an isolated p-well tied to its source, so that no oxide sees more than 1.95 V while the buffer runs, while it is disabled and while the supply ramps.

```
 vdd ─┬──────────────┬─────────────────┬──────────────────────┬──────────
      │ midrail      │ bias            │                      │
      │ divider +    │ beta multiplier │ taps: vbn vbp vct    │
      │ follower     │ + start-up, V0  │   vcn2 vcd vcp1 vcp3 │
      │ vmid (on     │                 ▼                      ▼
      │ when off)    │   in ─1k─► stage1 ───── o1 ───► stage2 ───┬──► out
      │              │        (pair, tracking     (cascoded CS,  │   10 pF
      │              │         cascodes, fold)     Miller Cc)    │
      │              │          ▲ fl  fr ▲                       │
      │              │          └ trimdac┘ ◄─ iref 10 µA         │
      │              │              ▲ sel, selb                  │
      │              └─ ena ── trim_ctrl ◄── trim[5:0], en  (vlogic)
      │                                                          │
      └──────────── out fed back to the inverting input ◄────────┘
```

## Results

The table below is the `spec/table.md` of a whole `signoff run signoff/crest.toml`, made by `.ci/run` on a clean clone of this tree on 25 December 2026 (8 cores, 270 s for the whole of CI). The same `.ci/run` held to 2 cores with `taskset` took 702 s and gave the same verdict. Every figure comes from the schematic (transistor-level netlists in ngspice 45, no layout extracted yet). The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, high R and C) and fast (ff, 3.6 V, 125 C, low R and C). Stress rows run at 3.6 V, and offset rows on 20 mismatch samples a corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Stress, enabled (stress_on) | at most 1.95 V | 1.921 V | fast | met, schematic |
| Stress, disabled (stress_off) | at most 1.95 V | 1.943 V | fast | met, schematic |
| Stress, supply ramp (ramp) | at most 1.95 V | 1.938 V | fast, disabled, in 2.3 V | met, schematic |
| Offset before trim | -12 to 12 mV | 4.67 mV (range -4.24 to 4.67) | slow, sample 13 | met, schematic |
| Trimmed offset over supply | at most 1.0 mV | 0.309 mV | fast, sample 2 | met, schematic |
| Trimmed offset over temperature | at most 2.0 mV | 0.699 mV | fast, sample 9 | met, schematic |
| Model agreement | at most 0.2 mV | not measured | | pending |
| Open-loop gain | at least 80 dB | 100.3 dB | fast | met, schematic |
| Phase margin | at least 55 deg | 75.7 deg | fast | met, schematic |
| Settling to 1 mV | at most 1000 ns | 297 ns | slow | met, schematic |
| Supply current | at most 450 uA | 255 uA | tt | met, schematic |
| Function, typical | at most 2 mV | 0.236 mV | tt | met, schematic |
| Function, every corner | at most 5 mV | 0.236 mV | tt | met, schematic |
| Start-up | at most 10 us | 2.58 us | slow | met, schematic |
| Input noise at 10 kHz (stretch) | at most 30 nV/rtHz | 132.7 nV/rtHz | fast | missed, schematic |
| PSRR at 100 kHz (stretch) | at least 40 dB | 72.6 dB | slow | met, schematic |
| Logic bench, reset test, flow slack and violations | see the limits | not measured | | pending |

The run ends SIGNOFF OPEN: everything that fails is on the pending list, `signoff/pending`, which CI prints. The plots below come from `make plots` (schematic, ngspice 45, no mismatch) on the same tree.

| Error against input | Loop gain | Step response | Input noise |
|---|---|---|---|
| ![out - in against the input](doc/img/error_vs_input.png) | ![loop gain](doc/img/loop_gain.png) | ![step](doc/img/step.png) | ![noise](doc/img/noise.png) |

## Quick start

You run the buffer's main job, following 1.0, 1.65 and 2.3 V at the typical corner, and print its figures with

```
make typical
```

You run the tests with

```
make test
```

Both need the tools listed below. `make signoff` runs the whole sign-off, and `.ci/run` runs what CI runs.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: it runs every bench at every corner and holds each figure to the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that fails is on the pending list. |
| ngspice 45 and libngspice | every simulation, and the trim search (one ngspice process a mismatch sample) |
| Yosys with read_slang | synthesis of `rtl/trim_ctrl.sv` to sky130_fd_sc_hd cells |
| SKY130 (`$PDK_ROOT/sky130A`) | device models and the standard cells of the logic |
| Python 3.11, numpy, pytest | the measurements, the trim search and their tests; matplotlib for `make plots` only |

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

en and trim[5:0] have pull-downs of about 3.8 uA, so a floating pin reads as 0. With en low, en floating or vlogic absent, the bias stops, out is parked at vmid through 200 kOhm, and o1 is clamped to vss.

## Trimming

`crest/trim.py` trims a part as a tester would. It reads out against the known input at 27 C, 3.3 V and 1.65 V, makes six signed decisions over the code, then reads the neighbouring code across the last sign change and keeps the code with the smaller error. One code step moves out by about 0.5 mV. The trim bench (`python3 -m crest.trim_bench`, run by `signoff`) then reads the trimmed part at 1.0, 1.65 and 2.3 V over supply and temperature.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `crest.spice`, which only wires them; `trimdac.spice` is written by `crest/dac_netlist.py` (`make dac`) |
| `rtl/`, `synth/` | the trim logic and its Yosys script; `crest/logic_netlist.py` turns the gate netlist into kit transistors (`make logic`) |
| `benches/` | the sign-off decks, `harness.inc`, the block benches (`make blocks`) and the plot decks |
| `crest/` | gm/ID tables (`make gmid`), stress measurement, trim search and bench, plots |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design-review table and the plots |
| `tests/` | pytest cases, and their inputs in `tests/cases/` |
