# crest-stack design notes

These notes keep each design failure met while the first cut was brought up, with its cause and the fix that is in the cells now. Figures come from `signoff sim signoff/crest.toml BENCH --corner CORNER` runs of the schematic, unless a note says otherwise.

## Departures from the plan

The architecture is followed except where a run showed that a number in it could not hold. Each departure below keeps every limit of the specification.

| Item | Plan | Built | Reason |
|---|---|---|---|
| V0 generator | a ground-referenced 2.45 to 2.8 V, generator not specified | V0 = 0.6 vdd + 0.4 vlogic from a res_high_po divider, less 60 mV of replica load (2.42 to 2.86 V over the corners) | An amplifier that scales vlogic cannot be stacked once vlogic is lost: its pass device and input pair saw 3.6 to 3.8 V in the disabled runs. A passive mix needs no amplifier and stays defined in every state. A resistor from vlogic to vss draws more than the divider feeds in, so the logic rail only sources current. |
| X (stage-2 cascode midpoint) | 2.45 to 2.6 V | X just under V0, through a 2 um replica of the stage-2 cascode at its L (2.34 to 2.85 V) | X and F share V0. At 3.6 V with out at 1.0 V the cascode sees X - 1.0 V, which stays at 1.85 V or less. |
| DAC cascodes | one cascode a side on its own tap vcd | two a side: the lower on vcd (switch node near 0.5 V), the upper on vcn2 | At an enable edge the switches connect the switch node to a unit drain at 0 V, and a single cascode then sees all of F (2.3 V). |
| Fold mirror | low-voltage cascode mirror with a cascode tap | self-biased low-voltage cascode mirror (0.2 V across a res_high_po in the input branch) | A separate cascode tap lags the fold current in a supply ramp, and the mirror input rose to vdd (2.2 V on the mirror gates). |
| Fold sources | not given | 50 uA each against a 40 uA tail | A full slew must never empty a fold node. With 30 uA sources the 2.3 to 1.0 V step took the fold sources to 3.24 V. |
| Input pair | about 300 um2 a side | 256 um2 a side (64/4) | A larger pair couples the 1 ns input step into the opposite fold node through its Cgs and the pair source, and the fold sources pass 1.95 V (see the noise sizing). |
| Park resistor | 1 MOhm or more | 200 kOhm to vmid | out must follow vmid through the 10 us supply ramp. With 1 MOhm and 18 pF on out it lagged by about 1 V, and the stage-2 cascode saw 2.25 V when the load started. The push-pull midrail holds vmid within 30 mV while it sources or sinks 10 uA, so the park current no longer moves vmid. |
| Midrail | res_high_po divider with a stacked follower | two res_high_po divider strings, one with two NMOS diodes and one with two PMOS diodes, and a push-pull follower (NMOS sources, PMOS sinks) | An NMOS and a PMOS level shift do not track: vmid fell to 1.68 V at ff 125 C and 3.6 V. Each follower therefore takes back the shift of diodes of its own type, and both aim at vdd/2. A follower that only sources let vmid span 1.662 to 1.896 V between states. Each follower sees vdd/2 across it (1.8 V at 3.6 V), so neither is stacked. |
| Logic edges | the kit's cells as drawn | each trim_ctrl input reaches its cells through 100 kOhm of res_high_po and a 6 um MIM plate, and each output carries a 4 um MIM plate | The cells' fastest edges overshoot vlogic by up to 84 mV through their gate-drain capacitance, which takes the output devices past 1.95 V at -40 C and vlogic 1.89 V. |
| Logic devices | nfet_01v8 and pfet_01v8 only | the sky130_fd_sc_hd cells of trim_ctrl keep the kit's own pfet_01v8_hvt | The cells are used as the kit draws them. pfet_01v8_hvt is the same thin oxide at a higher threshold, and the stress rows cover it like every other device. |

## Failures met and their fixes

**Fold sources overstressed by the input step.** stress_on gave 3.24 V on the fold sources at the falling 2.3 to 1.0 V edge. The 40 uA tail was larger than the 30 uA fold sources, so the whole tail current emptied one fold node. The fold sources now carry 50 uA.

**Input edge coupled into the fold nodes.** With 50 uA sources the fold sources still reached 2.06 V 1 ns after the falling edge. The gate-drain capacitance of the 240 um tracking cascode carries the 1.3 V edge onto F. A 0.4 pF MIM capacitor on each fold node holds F (stress_on 1.89 V at tt).

**No valid model bin at the slow corner.** The whole buffer did not converge at ss, -40 C. BSIM4 stopped on a negative Pclm for nfet W = 0.42 um, L = 20 um (the DAC unit) and for pfet W = 0.42 um, L = 20 um. The unit is now W = 1 um, L = 20 um, and the long PMOS devices are W = 0.5 um.

**V0 amplifier overstressed when disabled.** The first V0 came from an OTA that scaled vlogic by 1.5. With vlogic lost, V0 fell to 0 V and the pass device saw 3.6 to 3.8 V, and the OTA's pair saw 3.6 V gate to drain. It was replaced by the passive V0 in the table above.

**Out-dependent X network parked out at 2.34 V.** A resistor network from vdd, out and vss set the stage-2 cascode gate. Its 1 MOhm from out fought the park resistor, so the disabled output sat at 2.34 V instead of vmid. X now follows V0.

**Taps collapsed at the enable edge.** Each tap's diodes hung from a common ground switch that opened while disabled. At the enable edge the switch closed before the bias ran, every tap fell towards 0 V, and the stage-2 cascode saw 2.9 V. The switch is gone. Each diode tap has an always-on weak PMOS from vmid that keeps it near its running level, and a 1 pF decoupling capacitor, because the wide cascodes couple their source swings into the tap.

**DAC cascode at the enable edge.** The switch node fell to 0 V when the switches closed onto the unit drains, and the single DAC cascode saw 2.32 V. The DAC has a second cascode a side, gate on vcn2.

**Fold mirror input rose to vdd in the supply ramp.** With the mirror cascode on its own tap, the fold current flowed before the tap came up, and the mirror gates reached 2.2 V. The mirror is now self-biased.

**Fold nodes on leakage.** In a disabled supply ramp the fold nodes lagged and the fold sources saw 3.0 V. A 250 kOhm bleed to vmid and a weak pull-up from vdd on each fold node, a 1 MOhm bleed on each cascode midpoint y and a 300 kOhm bleed on X give every such node a DC path, as the disabled-state review case asks.

**DAC pulled the fold nodes down while the bias was stopped.** iref flows whenever the tester drives it, so with the switches closed and the fold sources off the units drew F down to 1.3 V. dis now pulls vcd to vss, which stops the DAC current while the bias is stopped. A first attempt shunted iref to vss instead. That left every switch node floating, and ngspice then showed the switch nodes drifting to 4.5 V at the next enable edge, so it was dropped.

**Tail ran on after the disable edge.** The tail gate follows vbn through 0.5 us so that the fold sources start first at an enable edge. At a disable edge the same delay let the pair empty F (2.5 V on the fold sources at fast). dis now pulls the tail gate down directly.

**Lost vlogic with the bias still running.** When vlogic falls, the unpowered logic holds ena near 0.45 V, so the bias kept running while V0, which follows vlogic, pulled F down (1.96 V on the fold sources at slow). The disable inverters have a second pull-up on vlogic. A series pull-down on vlogic was tried first, and its internal node took the ena edge onto a gate-drain (2.0 V), so the pull-down stays on ena alone.

**Start-up drew vmid down.** The start-up kick took its current from vmid, which dipped by up to 0.2 V at each enable edge, and the kick node swung outside the vmid domain at the ena edges. The kick now comes from vlogic and is switched by dis, so the core also starts earlier in a supply ramp.

**Output kick at the disable edge.** When the clamp pulls o1 to vss, Cc kicks out down by about 0.35 V. At slow the stage-2 cascode then saw 2.05 V. The X bleed brings X down once the load stops, and vcp3 relaxes to vcn2 while disabled (stress_off 1.94 V at slow).

**Delaying the stage-2 load.** Two ways of starting the stage-2 load after the first stage were tried against the output overshoot at the enable edge and in the ramp. An RC delay on the load's gate also delayed its turn-off, so at a disable edge the clamped output stage let the load lift out, and the NMOS cascode saw 2.14 V. A load bias that followed the tail gate still let X jump to V0 as soon as any current flowed, with out held near the CS drain (2.18 V on the PMOS cascode at slow). Both were dropped. The start-up from vlogic and the 200 kOhm park resistor below fix the cause, which was a late bias and a lagging output.

**Relaxing vcp1 to vcn2.** vcp1 was once relaxed to vcn2, like vcp3, to lower F before the disable kick. The fold nodes then rested near 1.4 V while disabled, and the fold sources saw 2.2 V with vlogic lost. vcp1 relaxes to vmid.

**Output lagged vmid in the enabled ramp.** With a 1 MOhm park resistor out lagged vmid by about 1 V at the end of the ramp, and the stage-2 cascode saw 2.25 V when the load started. The park resistor is now 200 kOhm.

**Pair drain on leakage while disabled at in 2.3 V (DR-30).** Four analyses of stress_off at tt (the enable edge, the vlogic rise, the float run and the settled disabled state, all at in 2.3 V) fell back to ngspice's transient operating point after gmin and source stepping failed. With en low, the pair-source bleed holds s at in less a weak VGS (1.872 V at tt) while inn follows out to vmid (1.810 V), so xm1b and its tracking cascode xm3b are both off and db rests on their leakage alone. The fallback left db at 1.938 V against 1.739 V in a converged solution. At in 1.0 V s sits under inn and xm1b conducts. The node was found by loading one candidate at a time with a 10 GOhm resistor to ground in a fresh session (disabled, tt, core extracted, in 2.3 V): only db made the point converge without stepping. A 1 MOhm res_high_po (xrdd, 0.35/980) now ties db to da, which xm1a holds while disabled, so db follows it (1.9115 V at tt). It is drawn in the core's resistor field, crest_core passes DRC and LVS, and the core grows from 65,689 to 66,052 um2. No stress run of crest.toml or crest_schematic.toml at any corner or cold row falls back any more. Running, da and db differ by a fraction of a mV, and the tie's own current moves the enabled figures a little (`signoff sim signoff/crest.toml function startup loop gain --corner tt`): function 0.22426 to 0.22387 mV, start-up 2.457 to 2.529 us, phase margin 77.10 to 76.91 deg, gain 127.29 to 127.30 dB. The same netlist with an ideal 1 MOhm between da and db at the top level reads 0.223851 mV, so the function change is the tie's current. With the disabled point converged, stress_off at tt reads 1.9194 V (xn2 of the bias after vlogic returns), as the schematic already did, against 1.8927 V from the unconverged point.

## Signal-path taps

The stage-2 NMOS cascode (xmcn) has its own gate tap, vcn3, and vcn2 drives only the DAC's upper cascodes. vcn3 is a diode at the cascode's current density on a wide, weakly inverted diode, so it sits 0.12 to 0.2 V under vcn2 and holds the CS drain at 0.59 to 0.72 V. It is fed from vcn2 through 1.1 MOhm, so it follows vmid from the start of a supply ramp. The fold second cascodes (xpc2l, xpc2r) have their gates on vcp2, 2.5 uA into 120 kOhm (0.34 to 0.49 V). The resistor also holds vcp2 near vss while the bias is stopped, where the gate sat before. Both taps have 1 pF of MIM decoupling, and every device of both legs stays under 1.95 V in the stress rows.

## Saturation margins

You print VDS - VDSAT of every signal-path device at in 1.0 and 2.3 V with `make margins`. It reads the corners from signoff/crest.limits.toml and adds the crossings (ss and ff at both ends of temperature, vdd and vlogic, and tt at 125 C and 3.0 V), 20 conditions in all. It ends with the worst margin of each device. The models are the process sections of the combined library, so resistors and capacitors are nominal in these runs.

| Device | Before, tt | Now, worst over the 20 conditions | Cause of what is left |
|---|---|---|---|
| xmcn (stage-2 cascode) | 81 mV | 209 mV | |
| xpc2l (fold second cascode) | 61 mV | 163 mV | |
| xncl, xncr (mirror cascodes) | 388 mV | 157 mV | |
| xnml, xnmr (mirror) | 89 mV | 87 mV (ff, -40 C, 3.0 V) | the 0.2 V across xrm is a compromise between the mirror cold and its cascode hot |
| xmt (tail sink) | 58 mV | 83 mV (ff, -40 C, 3.0 V) | the tail mirrors xn1, so it cannot be widened without raising the tail current; vct is raised instead (xntd W 0.55) |
| xmtc (tail cascode) | 108 mV | 20 mV (ss, 125 C, 3.6 V) | the higher vct, against the tail sink cold |
| xm1a, xm1b (pair) | 34 mV | -22 mV (ss, 125 C, 3.0 V, in 2.3 V) | see below |
| xm3a, xm3b at in 2.3 V | 303 mV | -16 mV (ff, 125 C, 3.0 V) | F - D = V0 - vin is about 0.1 V at 3.0 V, less the 50 mV that the denser F replica takes |
| xmpc at in 2.3 V | 284 mV | -61 mV (ss, 125 C, 3.0 V) | X is tied to V0 (2.42 V at 3.0 V), which leaves about 0.1 V over out |

At the three corners only the pair is under 100 mV at tt (7 mV), and at slow and fast also the tail cascode (86 and 97 mV), the tracking cascodes at slow (66 mV) and xmpc at slow (38 mV).

The pair runs in weak inversion, where BSIM4 gives a VDSAT of 80 to 130 mV, so it needs 0.18 to 0.23 V of VDS. Its VDS is VGS1 - VGS3, and the two nfet_01v8 devices share one threshold, so even a 960 um tracking cascode gives only about 0.15 V at tt. A tracking cascode of 480 um gained 25 mV, but its gate-drain coupling of the input step and of the disable edge took the tracking and fold devices over 1.95 V, so the tracking cascodes stay at 240 um. The tail sink could not be widened either: it mirrors the bias reference xn1, and 128/1 in place of 32/1 made the tail 160 uA, more than both fold sources, and the operating point collapsed.

Three attempts at the margins are recorded, and none is kept.

| Attempt | Change | Result | Why it is not kept |
|---|---|---|---|
| 1 | tracking cascodes 480 um instead of 240 um | pair +25 mV | the tracking and fold devices went over 1.95 V at the input step and the disable edge |
| 2 | tail sink 128/1 instead of 32/1 | operating point lost | the sink mirrors xn1, so the tail drew 160 uA, more than both fold sources |
| 3 | tracking cascodes at L 0.15 instead of 0.5 (`make margins` on a copy, schematic) | pair 5 mV at tt in 2.3 V against 7 mV, worst -27 mV against -22 mV (ss, 125 C, 3.0 V), tracking cascodes -20 mV against -16 mV | the margins fell, and in the gm/ID tables of `make gmid` a 0.15 um device needs only 10 mV less VGS than a 0.5 um one at the tracking cascodes' 0.083 uA/um |

In weak inversion VGS1 - VGS3 is about n UT ln 30 = 0.12 V for a 30:1 ratio of W/L, and another 0.1 V would take a ratio near 500, so the pair's margin cannot reach 100 mV with one threshold for both devices. The row stays on the pending list with these figures.

## X and the output cascode replica

With the old 0.42 um replica (L 0.6) X ran up to 70 mV above V0 at -40 C. The cause is the narrow-width shift of the PMOS threshold: at the same current density and L 0.5, a 0.42 um device has a VSG 94 to 125 mV lower than a 10 um finger, and the gap moves with temperature. The replica is now 2 um wide at L 0.5, like xmpc, and runs at 1.5 uA/um against 0.5 uA/um in xmpc (now 240 um). Its 3 uA would pull V0 down by 0.36 V on the old divider, so the V0 divider is six times stiffer (20 kOhm seen from V0), which keeps V0 where it was. The divider takes 20.8 uA from vlogic (tt), which still only sources current. X then sits 34 mV under V0 at -40 C and 77 mV under it at 125 C.

| Condition (in 1.0 V, code 0) | V0 | X | X - out |
|---|---|---|---|
| ss, -40 C, 3.6 V, vlogic 1.89 V | 2.862 V | 2.828 V | 1.83 V |
| ff, -40 C, 3.6 V, vlogic 1.89 V | 2.858 V | 2.823 V | 1.82 V |
| ff, 125 C, 3.6 V, vlogic 1.89 V | 2.829 V | 2.752 V | 1.75 V |

stress_enabled_cold reads 1.939 V at slow and 1.917 V at fast, and xmpc is no longer among the worst devices. The vcp3 switch to vcn2 (xpc3r) is now L 4 instead of L 20, because the wider replica held vcp3 at 1.99 V against it while disabled (xpc3r VGD 1.986 V, ramp at fast, disabled).

## Noise sizing

Input noise at 10 kHz is flicker noise of the pair, the fold sources and the mirror. The noise bench prints its three largest contributors, summed over their fingers, as `check:` lines, with the share of the power left outside its list. Three sizings were tried, each with `signoff sim signoff/crest.toml noise --corner tt` and `loop`, and the third also with the stress rows.

| Attempt | Pair | Fold sources | Mirror | Other changes | Noise at tt | Phase margin | Outcome |
|---|---|---|---|---|---|---|---|
| 1 | 64/4 | 200/4 | 60/16 | none | 34.2 nV/rtHz | 67.1 deg (tt) | misses the row |
| 2 | 96/6 | 300/6 | 60/16 | tracking cascodes 480, mirror cascodes 120, xrm 24 um, xrz 6 um | 28.6 nV/rtHz | 64.7, 68.4, 60.9 deg (tt, slow, fast) | meets the row, stress not run |
| 3 | 128/6 | 560/8 | 60/16 | as 2, xrz 8 um | 29.8 nV/rtHz | 70.0 deg (tt) | stress_enabled 2.25 V, stress_disabled 2.40 V, stress_ramp_cold 2.32 V at fast |

Attempt 3 failed three binding rows for two reasons:

- The pair (768 um2 a side) carries about 6 pF of Cgs. At the 1 ns input step the pair source follows the input, and the opposite pair device then draws that charge from its fold node, so the fold sources saw 2.25 V. A 96/6 pair still gave 2.14 V with 0.8 pF fold-node capacitors and 1.97 V with 2 pF, so attempt 2 cannot be kept either.
- The fold sources (4480 um2 a side) put about 70 pF on vbp. vbp then lags the bias at every edge: at a disable edge the stage-2 load ran on while o1 was clamped, out rose to vdd and xmcn saw 2.40 V, and in the enabled cold ramp the fold sources started late and saw 2.32 V. Fold sources at L 4 (280 um) still gave 1.98 V (xnc1) at a disable edge, and at L 2 the tracking cascodes reached 1.976 V there.

The kept sizing is the largest that holds every stress row: pair 64/4 (8 fingers of 8 um a side), fold sources 130/2, mirror 48/12 with 14 um of xrm, 2 pF fold-node capacitors and a denser F replica. It gives 45.7 nV/rtHz at tt against 124 nV/rtHz before. The largest contributors are then the fold sources (20 % of the power each) and the pair (17 % each).

Other failures met while sizing:

- Fold sources of 400/8 gave 34.7 uA instead of 50 uA, because the bias mirror xp2 has L 1 and the threshold moves with L. 130/2 gives 52 uA.
- A 60/16 mirror with 24 um of xrm put a pole near 0.5 MHz at the mirror gate and cost 10 deg of phase margin, and in the enabled cold ramp it let xmpc reach 1.99 V. A larger nulling resistor (xrz 8 um instead of 3 um) places the Miller zero under the output pole and gives the phase margin back (77 to 84 deg now).
- vcn3 first came from vmid through its own 1.1 MOhm. Its charging current added to the vmid lag at the end of a disabled ramp, and xpul saw 1.958 V (fast). vcn3 is now fed from vcn2.

## Mid-rail and edges

**vmid moved with its load (DR-16).** The NMOS follower only sourced, and a 200 kOhm resistor sank the rest, so vmid spanned 1.662 to 1.896 V between the enabled and disabled states at fast. Through the park resistor and the fold bleeds the moving vmid closed a positive loop around stage 1: `signoff sim signoff/crest.toml gain --corner slow` noted a negative DC loop gain at vset 1.65 and 2.3 V (DR-16 gives -9.1e5 at ss -40 C). The midrail is now push-pull. A second divider string with two PMOS diodes sets pb = vdd/2 - VSG, and a PMOS follower (W 200, L 1) sinks from vmid, beside the NMOS follower (W 50, L 1) on the NMOS string. Each follower is 20 times its diodes' width, so the two share about 20 times the string current (13 to 28 uA with the strings, by the block bench below). The same gain command now reports 123.7, 124.0 and 123.8 dB at vset 1.0, 1.65 and 2.3 V with no negative reading, and tt and fast read 120.5 and 110.6 dB, also positive. The park resistor stays at 200 kOhm.

The midrail block bench (`make blocks`, benches/blocks/midrail.sp) sweeps the load on vmid from -10 to +10 uA:

| Run | vmid with no load | Largest move | Supply current, no load and largest |
|---|---|---|---|
| tt | 1.669 V (vdd/2 + 19 mV) | 15.3 mV | 19.4 and 25.4 uA |
| slow | 1.524 V (vdd/2 + 24 mV) | 18.0 mV | 13.1 and 19.4 uA |
| fast | 1.815 V (vdd/2 + 15 mV) | 13.5 mV | 27.5 and 33.3 uA |
| slow, 125 C | 1.519 V | 21.4 mV | 16.7 and 22.7 uA |
| fast, -40 C | 1.818 V | 10.3 mV | 24.4 and 30.1 uA |

Over the 21 crossings of `make crossings` the largest move is 22.8 mV. In the whole buffer at 3.6 V, vmid reads 1.816 and 1.825 V enabled (in 1.0 and 2.3 V), 1.813 V disabled and 1.815 to 1.826 V at the end of the supply ramp at tt (stress_off and ramp runs), and 1.817 to 1.826 V across the same states at ss, -40 C (`make crossings`, ss_tm40_v3p6_l1p71).

**Logic outputs overshot vlogic (DR-18).** A run of the disable edge at 10 ps steps (slow, -40 C, 3.6 V, vlogic 1.89 V) showed the nor2b outputs of trim_ctrl at 1.974 V, 84 mV over vlogic: when en falls, the cell's internal inverter output rises within tens of ps and couples through the gate-drain capacitance of the output devices. `crest/logic_netlist.py` now puts 100 kOhm of res_high_po and a 6 um MIM plate in front of every input and a 4 um MIM plate on every output, which slows each internal edge to several ns. The same run then reads 1.897 V on the logic (7 mV over vlogic).

**dis2, dis and the kick node undershot vss.** The ena edge couples through the gate-drain capacitance of the pull-downs, and dis2 fell to -34 mV at the disable edge in the same run, which put 1.924 V on xmiq (VGD). xcdis2 is now 20 um (about 0.8 pF), xcdis and xckick 14 um, and xmiq reads 1.899 V.

**Stress benches under-sampled the edges.** The old benches ran each transient at one maximum step (50 ns in stress_off), and DR-18 showed that 2 ps steps read higher. Each stress bench now keeps its coarse transients for the settled stretches (20 ns steps) and adds short runs from the operating point of the state before each edge. Every input, enable, code and logic-rail edge is run at 10 ps steps for 30 to 80 ns, and the 1 to 2 us after it at 500 ps, which covers the slewing and the start of the bias core. The logic rail falls and returns in 50 ns. The ramp bench has no edge faster than the 10 us supply ramp itself (in, en and vlogic rise with the supply) and runs at a 5 ns maximum step. The stress measurement reads every stress_*.raw file of the run.

**Logic-rail sequencing and fast ramps (SEQ-1).** The ramp bench raises vlogic with vdd at vdd's own rate, no bench ramps vdd faster than 10 us, and stress_off removes vlogic in 50 ns at in 2.3 V with en driven from it. Runs outside the benches, with the four analog blocks extracted, put more than 1.95 V across devices in sequences that the benches do not make. With vlogic ramping from 0 over the same 10 us, the start-up, which is fed from vlogic, starts the bias only near the end of the ramp while out still lags vmid, and the stage-2 PMOS cascode takes the difference when the load starts. Disabled, or with vlogic absent or late, the nodes between the top devices of the bias tap legs and their vmid-gated cascodes have no DC path while the bias is stopped, and the cascodes' well capacitance holds them low while vdd rises; the schematic lacks that capacitance. A 1 us ramp overstresses a fold source or the stage-2 PMOS cascode. Removing vlogic over a fraction of a microsecond while the buffer is enabled lets V0, which follows vlogic, drag the fold nodes down while the fold sources still run. The specification fixes vdd's ramp and sets no sequencing for vlogic, and every stress row is met under the benches' sequencing, so the circuit is unchanged. The README and the datasheet give the sequencing as a condition of use: vlogic rises with vdd, never below the lower of vdd and its own level, and en is set low before vlogic is removed. No bench of the project runs these sequences, and no figure of them is quoted here.

**The stress benches ran too long for CI on the extracted core.** With 10 ps over 100 to 300 ns, 100 ps after each edge and the extracted core, one stress_off condition took 28.5 minutes (slow, 3.6 V, `signoff sim signoff/crest.toml stress_off --corner slow`), against 270 to 290 s on the schematic, because the extracted core adds about 1,100 coupling capacitors and doubles the cost of a time step. The fine windows were cut to the length of each edge's own transient and the runs after each edge went to 500 ps. At the same condition the bench then read the same worst device at 2.0614 V (against 2.0614 V) and 2.0784 V cold (against 2.0783 V), in 15 minutes for both conditions side by side, before the last cut of the fine windows to 30 to 80 ns.

A rerun at half the step was made once on the schematic, with every maximum step of the bench halved (5 ps over the edges, 50 ps after them, 5 ns in the coarse runs, against the 100 ps after each edge that the bench had then), at ss, -40 C, 3.6 V and vlogic 1.89 V. stress_off read 2.1125 V against 2.1128 V (the same xpdc, 289 ns after the enable edge), and the ramp at enable 1 and in 1.0 V read 1.9435 V against 1.9435 V (`signoff sim` on a copy of each deck with the steps halved, in build/halfstep).

**Tap-leg cascodes at the bias start.** With every enable and logic-rail edge resolved, stress_off missed on the upper cascodes of the two-cascode tap legs in crest_bias: 2.079 V on xp4c, 2.033 V on xpdc, 1.983 V on xptc and 1.945 V on xp1c, 0.35 us after the enable edge (`signoff sim signoff/crest_schematic.toml stress_off --corner slow`, the cold condition, stress_medium_enable_2.3). While the bias is stopped each leg's midpoint (x1, xt, x4, xd) rests on leakage, 0.64 to 0.77 V against 1.19 V running there. When the bias starts, the leg current is still tens of nA when the top device has already lifted the upper cascode's source to vmid + VSG, and that current needs several ns to charge the midpoint, so the upper cascode sees vmid plus the shortfall. Three start-up changes (xmst at L 8, 0.9 pF on vbn, a slower dis pull-down) read 2.09 to 2.13 V at ff, -40 C, because the race is inside each leg. Each midpoint now has a keeper, a PMOS of W 0.5, L 20 from vmid with its gate on vbn (xp1k, xptk, xp4k, xpdk). While vbn is held at vss it keeps the midpoint at 1.03 to 1.10 V at -40 C (0.69 to 0.77 V at ff, 125 C, where the running level is 0.93 V), and once the bias runs it carries little. A keeper with its gate on vss held the cascodes too, but it lifted vcp2 by 94 mV and vcd by 52 mV at slow, -40 C.

You can see the effect on the tap levels in an operating point at 3.6 V. The largest shifts are at ff, 125 C: vcp2 rises by 19 mV (0.491 to 0.510 V), vcd by 13 mV and vct by 6 mV, and the supply current by 3.9 uA. At ss and ff, -40 C every tap moves by 2 mV or less.

| Condition, 3.6 V (100 ps runs of the enable and logic-rail edges) | Tap-leg cascodes, before | After | Worst device after |
|---|---|---|---|
| ss, -40 C, vlogic 1.89 V | 2.079 V (xp4c) | 1.859 V (xp1c) | xmtc, 1.939 V |
| ss, -40 C, vlogic 1.71 V | 2.061 V (xp4c) | 1.851 V (xp4c) | xmtc, 1.936 V |
| ff, 125 C, vlogic 1.89 V | | 1.838 V (xp1c) | xpc3r (VGD), 1.910 V |
| ff, -40 C, vlogic 1.89 V | | 1.867 V (xp1c) | xmtc, 1.934 V |

The "after" figures come from ngspice runs of the three 100 ps transients of stress_off (both enable edges and the logic-rail return) on the decks that signoff writes for each condition, with the new crest_bias. The tail cascode xmtc in the core is then the worst device, see the known misses.

With the keepers, `signoff sim signoff/crest_schematic.toml stress_off --corner C` reads as below. Every tap-leg device stays under 1.86 V, and every device other than xmtc under 1.92 V.

| Corner | stress_disabled (3.6 V) | Worst device | Cold (-40 C, 3.6 V, vlogic 1.89 V) | Worst device |
|---|---|---|---|---|
| tt | 1.918 V | xn2 (VDS), 0.52 us after vlogic returns | 1.941 V | xmtc (VDS), 1.0 us after the enable edge |
| slow | 1.936 V | xmtc (VDS), 1.35 us after the enable edge | 1.939 V | xmtc (VDS), 1.23 us after the enable edge |
| fast | 1.912 V | xpc3r (VGD), at the disable edge | 1.934 V | xmtc (VDS), 0.79 us after the enable edge |

`signoff sim signoff/crest.toml function gain loop step startup --corner C --schematic` still meets every row at tt, slow and fast (gain 126.1, 128.7 and 121.0 dB, phase margin 80.3, 84.1 and 77.0 deg, settling 249, 356 and 142 ns, start-up 2.12, 2.86 and 1.97 us), and supply reads 302.4 uA at tt.

On the extracted core, `signoff sim signoff/crest.toml stress_off --corner C` reads 1.876, 1.921 and 1.912 V at tt, slow and fast (3.6 V) and 1.924, 1.923 and 1.914 V in the cold rows, so the wiring does not raise the disabled stress.

**The noise bench lost its figure on the extracted core.** The sign-off noise bench summed each device's noise by its schematic name (xcore.xm1a_0 and so on). The extracted core names its devices x0 to xN, so ngspice stopped with `RHS "onoise.m.xdut.xloop.xcore.xm1a_0..." invalid` and the row read "not measured" in the clean-clone run. The ranking moved to benches/blocks/noise_rank.sp on the schematic (`make noise-rank`), and the sign-off deck prints only the density: 45.7, 42.5 and 51.6 nV/rtHz at tt, slow and fast with the core extracted.

**Tail cascode in a disabled ramp, on the extracted core.** With the DAC keepers in, the CI run of commit 0145875 on 2 cores read stress_ramp 1.9688 V and stress_ramp_cold 1.9742 V at slow, disabled, in 2.3 V, on VDS of the tail cascode xmtc 20 us after the ramp. While disabled the pair source s rests near in, and the stopped sink leaks t down to about 0.3 V, so the cascode took nearly all of s. A keeper (xmtk, 0.42/1) from vmid to t with its gate on dis now holds t about a threshold under dis while disabled, and the sink and the cascode share the drop. Enabled, its gate is at vss and its drain at vmid, 1.83 V at most from gate to drain. `signoff sim signoff/crest.toml ramp --corner C --at enable=0` then reads 1.8144, 1.8141 and 1.9099 V at tt, slow and fast (xpc3r of the bias at fast), and 1.89 V cold at each, and crest_core still ends SIGNOFF PASS, now 64,268 um2. The keeper does not help the enable edge at ff with high R and C (see doc/corners.md), where t falls to its running level before s follows.

**Tail cascode at the enable edge, ff with high R and C, -40 C.** `python3 -m crest.crossings --only ff_high_rc_v3p6 --bench stress_off --jobs 1` read stress_disabled_cold 1.9884 V on the extracted core (x255, VDS of xmtc, 1.56 us after the enable edge at in 2.3 V) in 14 minutes for both conditions, and 2.0161 V with `--schematic` (xmtc_0, 1.26 us after the edge) in 6 minutes. stress_disabled at 125 C read 1.913 and 1.910 V. While the tail is stopped nothing draws current from s, so s sits a leakage VGS under the higher pair gate: 2.0 V at in 2.3 V, and 2.3 V once out overshoots to 2.45 V about 0.5 us after the edge. The keeper holds t near 1.55 V until vbnt has risen far enough, and then t falls to 0.29 V within 0.15 us while s can only come down through the cascode that has just turned on. An ngspice run of the 500 ps enable transient (schematic, deck from the crossing's cold condition) gave s 2.29 V and t 0.29 V at the peak, 2.004 V.

s now has a bleed to vss that runs while the tail is stopped. A few hundred nA hold s about 0.5 V under the higher pair gate, near the level it runs at, so the cascode's drop at the edge is small. The switch has its gate on t, which the keeper holds high until the sink pulls t down, so the bleed lasts exactly as long as the tail is stopped and needs no timing of its own. Enabled, t sits near 0.2 V (0.18 V at ff, -40 C, in 2.3 V) and the switch is off.

| Device | Size | Gate | Role |
|---|---|---|---|
| xmbc | 0.42/0.5 | vcn2 | cascode from s, holds the two lower devices under 1.4 V |
| xmbs | 0.42/0.5 | t | switch |
| xmbl | 0.42/8 | vct | limiter at vss, a long copy of the vct diode (about 0.25 uA disabled) |

Attempt 1 had the limiter (gate vct) in the middle and the switch at vss. With the tail running the switch was off and the limiter's source floated, so its channel was gone. At the disable edge the switch pulled that source down, the limiter's channel formed and drew its charge out of bx, which carries only a few fF, and bx rose to 2.5 V. The same crossing with `--schematic` read 2.1473 V (3.6 V, 125 C) and 2.4464 V (cold) on VDS of xmbl at the disable edge. Attempt 2, which is built, puts the limiter at vss, where it stays on, and the short switch in the middle.

The bleed draws its current from the fold node on the side of the higher pair gate, which lowers that node by 64 mV while disabled (1.942 against 2.006 V at ff, -40 C, in 2.3 V). At the disable edge at in 1.0 V it holds s and db lower while F rises, and the tracking cascode xm3b reads 1.910 V against 1.906 V before in the same ngspice run. With the tail running it draws nothing. `signoff sim signoff/crest.toml function --corner tt` reads 0.22426 mV as before. `untrimmed --corner tt --samples 2` reads 1.040 and 0.441 mV against -0.039 and 0.985 mV before, because the extracted core numbers its devices anew and the mismatch draws fall on other devices. On a copy with the three devices at the end of the schematic subcircuit, where every other device keeps its draw, the same command with `--schematic` reads 0.329362 and -1.02504 mV against 0.329388 and -1.02503 mV.

crest_core ends SIGNOFF PASS (`signoff run signoff/crest_core.toml`: DRC, LVS, extraction and phase margin 73.8 deg at fast), at 65,689 um2 against 64,268 um2, with 18 p-well pockets. The figures below come from the core extracted unless marked.

| Bench (`signoff sim signoff/crest.toml BENCH --corner C`) | tt | slow | fast |
|---|---|---|---|
| stress_off, 3.6 V | 1.8927 V (xn2_0 of the bias, after vlogic returns) | 1.9113 V (xcaul, after vlogic returns) | 1.9123 V (xpc3r of the bias) |
| stress_off, -40 C, 3.6 V, vlogic 1.89 V | 1.9001 V (xmiq of stage 2) | 1.8991 V (xmiq) | 1.9013 V (xmiq) |
| stress_on, 3.6 V | 1.8305 V | 1.8304 V | 1.8925 V |
| stress_on, -40 C, 3.6 V, vlogic 1.89 V | 1.8948 V | 1.8942 V | 1.8951 V |
| ramp, worst of 4 | 1.8259 V (xpc1r of the bias, enabled) | 1.8275 V (xpc1r, enabled) | 1.9099 V (xpc3r) |
| ramp, cold, worst of 4 | 1.8906 V (xmdn of the bias) | 1.8906 V (xmdn) | 1.89 V (the logic rail) |

The last whole run read at most 1.920 V (stress_off, slow), 1.922 V (its cold row), 1.893 and 1.895 V (stress_on) and 1.910 V (ramp, fast), so no row's worst figure rose. Each run above also runs the cold row, so the cold conditions at slow and fast were not run again with `--at`. At tt, `signoff sim signoff/crest.toml startup step loop --corner tt` reads start-up 2.457 us, settling 247.1 ns and phase margin 77.1 deg, against 2.482 us, 246.4 ns and 77.11 deg typical in the datasheet.

## Cost of the stress benches

A stress run's time goes into transient time points, about 73 % of each in device evaluation, so a faster solver would gain little. Operating points take 5 % of stress_off and 14 % of stress_on at fast, raw-file writes and the stress post script about 1 s each, and every run spends about 22 s reading the netlist. `save nointernals` shrinks a raw file from 35 MB to 6 MB without saving time, and it drops the standard cells' nodes, whose extracted names hold `#`, so it is not used. The cut below keeps every condition, level, code, edge and state, runs every edge at 10 ps, and keeps the 20 ns coarse runs and the 500 ps medium windows.

| Bench | Change |
|---|---|
| stress_off, stress_on | each fine run starts its edge at 1 ns instead of 5 ns, and ends 10 ns after it (40 and 30 ns before); the code change ends 23 ns after it |
| stress_off | the fine runs of the 50 ns logic-rail edges end 9 ns after the edge |
| ramp | steps of up to 20 ns instead of 5 ns, since the supply ramps over 10 us |

Before and after, on the same netlist (`signoff sim signoff/crest.toml BENCH --corner fast -j 1`, which also runs the cold row at fast, and the same with `--schematic`). CPU is the analysis time that ngspice reports, on a machine shared with other runs.

| Bench | vmax before and after | Worst device | Time points | CPU |
|---|---|---|---|---|
| stress_off, core extracted | 1.9123 V, 1.9123 V | xpc3r of the bias | 55,815 to 40,615 | 610 to 456 s |
| stress_off, cold, core extracted | 1.9013 V, 1.9013 V | xmiq of stage 2 | 55,890 to 40,690 | 637 to 477 s |
| stress_on, core extracted | 1.8925 V, 1.8925 V | a logic cell at the code change | 26,526 to 16,826 | 283 to 214 s |
| stress_on, cold, core extracted | 1.8951 V, 1.8951 V | the same | 26,546 to 16,846 | 347 to 215 s |
| ramp, 8 runs, core extracted | 1.9099 V, 1.9099 V | xpc3r of the bias, disabled | 64,297 to 16,826 | 688 to 183 s |
| stress_off, schematic | 1.9118 V, 1.9118 V | xpc3r of the bias | 55,784 to 40,584 | 194 to 154 s |
| stress_on, schematic | 1.8925 V, 1.8925 V | a logic cell | 26,480 to 16,780 | 97 to 63 s |
| ramp, 8 runs, schematic | 1.9099 V, 1.9099 V | xpc3r of the bias | 64,309 to 16,800 | 202 to 55 s |

No device's worst moved by more than 1.75 mV, except devices under 1 V in the ramp (up to 5.5 mV). The cold rows at slow read 1.8991 V (stress_off), 1.8942 V (stress_on) and 1.8906 V (ramp) after the cut. Three further cuts were tried and dropped. Coarse steps of 100 ns moved a core device by 30 mV in the bias start after the long disabled stretch, and the coarse run is the only one that starts the enable edge from 60 us of disabled state. Medium windows of 500 ns in stress_on left out 84 mV from its final level on the falling edge at code +31 at slow. Medium windows of 0.8 to 1.5 us in stress_off lost 21 and 7.4 mV on core devices, which peak up to 1.8 us after the edge.

## Trim and untrimmed benches

The trim bench runs one libngspice session a sample (crest/ngspice.py). It runs the product search with one operating point a reading, as before, and then reads everything else from one DC sweep a temperature and code. ngspice starts every operating point, the first point of every DC sweep and the first point after every outer step of a nested sweep from scratch with dynamic gmin stepping (about 1,200 Newton iterations, 2 s on an idle machine), while the later points of a 1-D sweep start from the point before and take about 6. The bench's own deck therefore drives the supply, the input and the two 20 nA test currents from behavioural sources of one index source (benches/pins.inc holds the pin drive and load that it shares with benches/harness.inc), and the sweep visits the 27 points of a temperature in snake order, each without test current and with 20 nA out of fl and out of fr. Before and after on tt, slow and fast samples 1 and 2 and slow samples 4 to 6 (`signoff sim signoff/crest.toml trim --corner C --samples N`, core extracted), every sample trimmed to the same code (0, -2, +1 and +4), and the search readings and all 27 grid readings agree to 0.0001 mV. The CPU time of two samples fell from 120 to 83 s at tt, 119 to 83 s at slow and 155 to 102 s at fast, and the same session now also measures the model's parameters, which the separate model bench did at about 370 s a sample.

**Saves past 2,000 characters were dropped.** ngspice silently drops what follows about 2,000 characters of one save command, and a dropped vector is then evaluated as the device's present parameter, one value for the whole sweep. The save list goes in lines of at most 800 characters, and every vector read from a sweep must hold one value a point.

**The first point after a supply step converged loosely at 125 C.** On slow sample 5 an operating point at each of the 108 sweep points of both codes at 125 and 27 C agreed with the sweep within 0.015 uV, except 125 C, 3.3 V, in 2.3 V without test current, which read 1.85 uV above its operating point and made the fold gains there 3 % off. The sweep now solves the first point after each supply step twice and reads the second, and the sample then reads as the old bench to the printed digit. At fast the first three points of every sweep start from scratch whatever they hold, which costs about 4 s a sweep. Smaller supply steps and a higher iteration limit did not change it.

**The untrimmed bench could print an offset from a parked output (DR-26).** It read the offset from an operating point alone. It now also fails when out sits more than 50 mV off in, or when `tf v(out) vin` at the same point is more than 1 % off unity. On a copy with en held low before the operating point, out parked at vmid read 12.09 mV off in, inside the 50 mV check, and the transfer function read -2e-7, so the bench printed `offset_mv = failed`. tt samples 1 and 2 read 1.04028 and 0.44114 mV as before. A DC sweep across the input was tried first: under signoff's own ngspice settings (`ngbehavior=hsa`) every sweep point after the first started from scratch too, so the two points cost 2,173 Newton iterations against 1,144 for the operating point, and iteration limits of 100 and 200 made it worse.

Note that the same seed does not draw the same part in the decks and in the trim bench. signoff runs a deck with its own ngspice settings, `ngbehavior=hsa` among them, which the trim bench's library session does not read. The same tt sample 1 deck reads an untrimmed offset of 1.04028 mV with those settings and 0.206471 mV without them, as untrimmed_mv of the trim bench does (0.2065 mV). Each row holds on its own samples, and the model is compared with the transistors of the same session (DR-21).

## Error model

crest/model.py predicts out - in of a part from the threshold shifts of its devices and the equations of the first stage. The kit's mismatch of nfet_01v8 and pfet_01v8 is a threshold shift alone (delvto of each instance), so a part is described by one shift a device. The trim bench (`python3 -m crest.trim_bench`) reads every parameter in the sample's own ngspice session, on the whole buffer with the core extracted, and writes them to model.json in its run folder: each device's delvto, W and L, and at each of the 27 grid points, at code 0 and at the chosen code, the gm, gds, gmbs, id, vth, vds and vdsat of every device of the pair, tracking cascodes, fold sources, fold cascodes, mirror, mirror cascodes, pull-ups, tail, DAC switches and second stage, the node voltages, the bit currents, and out with 20 nA drawn out of fl and out of fr. The transistors' own out at each point is the reference of the comparison alone, and the model never reads it (a test garbles it and checks that no prediction moves).

| Term | What the model takes |
|---|---|
| shifts | each device's delvto less the mean of both sides of its matched group, so the corner's common shift drops out |
| current of a shift | gm times the kit's threshold gain, 1 - 2 ID dln(mu)/dX / gm with X = Vgsteff + 2 Vth, from the UA, UB and TOXE of the device's bin (1.005 to 1.025) |
| pair | the gm-weighted shift of each side, reaching out through gm1 / (gm1 + c gds1), where c = gm3 / (gm3 + gds3) says how well the tracking cascode holds the pair's drain |
| tracking cascodes | their shifts through gds1, scaled by c |
| fold sources, pull-ups | the current of each side's shifts times that side's fold gain |
| first fold cascodes | the fold node's conductance (bleed, source and pull-up gds, and the pair's stack gds1 gds3 / (gm3 + gds1 + gds3)) times the shift |
| mirror, mirror cascodes | the current change at o1 times the right fold gain, scaled by the share of fr's current that reaches o1 |
| DAC | each bit's own current times the fold gain of the side that its sel bit picks (code + 32 in binary) |
| fold gains | their measured difference at that very point, split by the share of each fold node's current that reaches o1 |

The finite loop gain, the supply and the temperature act through each point's own operating values and fold gains, so no term is taken from one point and carried to another. The tail has no term of its own, because its shift already acts through the gm and fold gains of each point. The bench prints the largest |model - transistors| over the 27 points at code 0 (code0_mv) and at the chosen code (chosen_code_mv), and model_error_mv, the larger of the two, which the locked row model_agreement holds to 0.2 mV. It also prints the model's offset at code 0 split by group, for example pair -0.204, tracking cascodes -0.048, fold sources +0.112, mirror +0.116 and DAC +0.219 mV on tt sample 1.

Each term's sign and weight were checked against the transistors in the sample's own session, by altering the delvto of one device of each group by +2 and -2 mV at five grid points of slow sample 1, 125 C, 3.0 V and in 2.3 V among them (scratch scripts driving crest.ngspice on the run's own deck, not committed). Half the difference of the two runs agrees with the model's term within 0.3 % for the pair, fold sources and mirror, and within 2.5 % for the cascode terms.

The model was brought to its present form in four steps, each compared with the transistors on the trim bench's records of tt, slow and fast samples 1 and 2 (code 0) and slow samples 4 to 6 (codes -2, +1 and +4), and on records with a second code taken the same way (tt +7 and -9, slow -6 and +5, fast -12 and +10).

| Form | Change | Largest model - transistors |
|---|---|---|
| 1 | every group, the tail current split by the pair's gm | 0.058 mV (tt sample 2, code -9) |
| 2 | no tail term, which counted the tail's shift twice | 0.024 mV on tt, but 0.125 mV on slow sample 5 at 125 C, 3.0 V, in 2.3 V |
| 3 | the tracking cascode out of saturation (c, and the pair's stack in the fold node's conductance) at that point | 0.065 mV (slow sample 6, 125 C, 3.6 V, in 2.3 V, where its fold term is -1.8 mV) |
| 4 | a shift moves the current by gm times the kit's threshold gain, not by gm | 0.037 mV (slow sample 4, 125 C, 3.6 V, in 2.3 V), rms 0.014 mV over 648 points |

What is left is 0.01 to 0.04 mV of one sign a sample. With every matched group of the core altered to its own mean shift in the sample's session, the model gives the DAC term alone, and the difference stays (slow sample 1, +0.002 mV at -40 C to +0.020 mV at 125 C), so it sits in what the record does not carry (the tail, the DAC's cascodes and switches, the bias and the second stage) or in a systematic offset of the matched circuit. `signoff sim signoff/crest.toml trim --corner tt --samples 2` reads model_error_mv 0.0211 and 0.0134 mV with the core extracted.

**V0 divider fault against the equations.** On a patched copy of commit ba66489, `signoff sim -j 4 signoff/crest.toml trim --corner tt --samples 4` read model_error_mv 0.851, 0.395, 0.183 and 0.483 mV (codes 0, 0, 0 and -2), three of four over 0.2 mV, each at 3.0 V and in 2.3 V (at -40 C on samples 1 and 2, at 125 C on samples 3 and 4). With V0 0.3 V low the output stage runs out of room there, and the error that it then adds is not among the model's terms. The fault is now caught on parts trimmed to code 0 as well, which the earlier form returned as measured.

**The V0 divider fault at a release.** `signoff run signoff/crest.toml --release` on a clean clone of commit 562039a passed its spec check (22 of 22 rows) and failed its fault check, in 3,644 s on 8 cores. Under the fault the trim bench stopped on 6 of its 60 samples, and signoff counts a stopped run as no catch. Of the 54 that ran, 45 read over 0.2 mV (19 of 20 at tt, 16 of 16 at slow and 10 of 18 at fast, up to 9.29 mV). The model had two faults of its own, both met only with V0 low:

- At slow samples 2, 9, 17 and 18, fl sat within 1 mV of vmid at one grid point, and the model divided a Kirchhoff estimate of the bleed current by that span to get the bleed's conductance. It now takes each bleed's conductance from the bleed current that the trim bench measures, as the slope through the origin over the nine points of one code and temperature, so a point on vmid carries no weight.
- At fast samples 5 and 15, the model told the first fold cascodes from the second ones by their VDS and found none on the left. The record already keeps the two in groups of their own, and the model now takes the first ones as recorded.

On patched copies, `signoff sim signoff/crest.toml trim --corner slow --samples 18` (the model of commit 9898f6d, with the first change) and `--corner fast --samples 15` (commit 42b09c6, with both) then ran every sample, and model_error_mv read over 0.2 mV on 18 of 18 at slow (0.66 to 9.29 mV) and on 8 of 15 at fast (up to 0.64 mV). On the unpatched design tt samples 1 and 2 read 0.0356 and 0.0183 mV before and after both changes. `signoff run signoff/crest.toml --release` on the clean clone of commit 1bf07dd, with both changes and the four blocks drawn (the fault now swaps the resistors in the bias layout and its schematic alike), ended SIGNOFF PASS in 3,599 s on 8 cores: spec 22 of 22 rows, and all three faults caught. Under the V0 fault every one of the 60 trim runs ran, and 55 read over 0.2 mV, up to 12.05 mV (slow sample 13).

### Earlier forms

The first form of the model added a supply slope and an input term taken at 27 C to the error at code 0, and the second read the stage's own error from the code-0 grid, so that only the trim term was predicted. Both were measured by a separate model bench, which repeated the trim bench's search and grid on every sample and took 17,328 s of the 41,320 s of the clean-clone run of commit 94f4e9a.

**Model agreement at slow (first attempt).** The clean-clone CI run of commit 9b6a6d3 read model_agreement 0.2911 mV at slow sample 17, the one sample of 60 over 0.2 mV (the others 0.0065 to 0.19 mV). The miss is at 125 C, 3.0 V and in 2.3 V, where the transistors read -0.242 mV and the model +0.049 mV. There X sits close to out, the output stage runs short of headroom and the error falls steeply, which a supply slope taken at 1.65 V and an input term taken at 3.3 V, both at 27 C, cannot express. The same point gave the largest differences on every corner (0.103 mV over 20 samples at tt, 0.119 mV over 6 at slow). The next attempt is to take the supply and input terms and their cross term at each temperature from one DC sweep at code 0 a temperature. Note that this absorbs the planted V0 divider fault into the measured terms, so that fault must then be checked again or replaced.

**Model agreement, second attempt.** The model bench now also sweeps the error at code 0 over the grid (in 1.0, 1.65 and 2.3 V by vdd 3.0, 3.3 and 3.6 V) at each temperature, and the model reads the stage's own error from that surface, quadratic in each axis, so that only the trim term is predicted. On slow sample 17, run again by hand from the same header and netlist as the CI run, the largest difference fell from 0.2911 to 0.0765 mV, still at 125 C, 3.0 V and in 2.3 V, where the loop gain is lower than at the point where the fold gains are measured. The clean-clone CI run of commit b053e69 then read model_agreement at most 0.1404 mV over all 60 samples (slow sample 6, code -4, again at 125 C, 3.0 V, in 2.3 V), so the row is met. Note that a sample which trims to code 0 now reads 0 by construction, because the model then returns the measured grid, so the row tests only the trim term (the DAC bit currents and fold gains) and not the stage's own error. The planted V0 divider fault, run again against this model on a patched copy (`signoff sim signoff/crest.toml model --corner tt --samples 4`), read 0, 0.805, 0.502 and 0.709 mV on samples 1 to 4 (codes 0, -2, +1 and +2), so it is still caught. The largest difference is again at 125 C, 3.0 V and in 2.3 V, where the low V0 leaves the output stage without room, the loop gain falls and a trim step moves out several times further than the fold gains predict (sample 2 read -0.911 mV on the transistors against -0.106 mV in the model). A part trimmed to code 0 hides the fault, as sample 1 shows. A port-order slip that swaps the sel lines of bits 1 and 2 at the core's instance was tried on a copy in the same way and read at most 0.038 mV, because every one of the four samples trimmed to a code whose bits 1 and 2 agree, so it was not planted.

## Drawn blocks

Each analog block is drawn by its own gdstk script (`layout/crest_BLOCK.py`), and `layout/draw.py` holds what the four share: MOSFETs of fingers on stripes between bands of met2 tracks, body taps, p-well pockets in one deep n-well with its n-well ring on vdd, PMOS wells, res_high_po segments, MIM plates and the met3 trunks in a channel left of the block. Long resistors are few, long, straight segments joined in metal, because every segment is a node in every run: the mid-rail's 3.92 mm are 32 segments of 122.5 um. Each block has a configuration of its own (`signoff/crest_BLOCK.toml`) that checks its DRC, its LVS and its locked row with the other blocks from their schematics, and `signoff/crest.toml` takes all four from their layouts.

| Block | Size | Area | Extracted devices | Its row, schematic and extracted (tt / slow / fast) |
|---|---|---|---|---|
| crest_stage2 | 86.94 x 128.80 um | 11,198 um2 | 46 MOSFETs, 11 resistor segments, 5 MIMs | phase margin 79.93 / 83.71 / 76.61 deg and 81.32 / 84.94 / 78.20 deg |
| crest_bias | 129.52 x 182.36 um | 23,619 um2 | 63 MOSFETs (8 dummies), 19 resistor segments, 9 MIMs | start-up 2.203 / 2.910 / 1.985 us and 2.228 / 2.942 / 2.026 us |
| crest_midrail | 51.45 x 174.05 um | 8,955 um2 | 44 MOSFETs, 32 resistor segments, 3 MIMs | supply-ramp stress 1.841 / 1.868 / 1.910 V and 1.845 / 1.874 / 1.910 V |

The row figures come from `signoff sim signoff/crest_BLOCK.toml BENCH --corner C` runs made while each block was drawn, with `--schematic` for the first triple; the mid-rail's schematic triple is from before its followers were typed as the fingers that are drawn. The clean-clone CI run of commit 1bf07dd read 78.2 deg (fast), 2.94 us (slow) and 1.912 V (fast) for the three rows. The rest of this section keeps the failures that extraction showed, each found by running the stress benches of `signoff/crest.toml` with the block drawn.

**Bias mirror drawn in W 2.5 units.** The first bias layout drew xp1 and xp2 as four W 2.5 fingers each, the width of the tap sources, which LVS merges into the schematic's W 10. Extracted, vbp sat 25 to 30 mV higher at the same bias current (2.3711 against 2.3456 V at slow), because the narrower fingers need less VSG. The fold sources and the stage-2 load, W 10 fingers themselves, then carried less current, the 40 uA tail emptied a fold node in the slew, and stress_enabled read 2.195 V at slow on a fold source at the falling input step (1.831 V on the schematic). With all four blocks drawn the same layout read 2.110 V at tt, -40 C. The same split typed into a copy of the schematic read 2.196 V, so the cause is the finger width and not the wiring. xp1 and xp2 are one W 10 finger each, as in the schematic, and stress_enabled at slow reads 1.831 V again.

**ena coupled into dis in the bias.** stress_disabled at fast read 1.941 V on xmdq (gate to drain) with the bias drawn, against 1.914 V on the schematic. The falling ena pulled dis to -51 mV through 12.6 fF, mostly along met2 tracks of the two nets that ran side by side to devices at the far ends of their rows. The disable devices now sit at the start of their rows, dis and kick run between supply trunks and their plates sit beside their devices. ena to dis is 1.1 fF, and the figure reads 1.915 V.

**ena coupled into dis2 in the second stage.** The same edge, through 9.0 fF of neighbouring tracks and a 110 um pair of trunks, pulled dis2 to -33 mV, and xmiq read 1.923 V gate to drain at fast (1.903 V on the schematic). The dis2 inverter now sits next to the channel, with its ena gates and dis2 drains in opposite bands, so ena needs no trunk. The coupling is 0.23 fF and xmiq reads 1.903 V. A first try that moved only the ena trunk to the outside of the channel cut the coupling to 2.8 fF but added 11.8 fF from ena to out, so it was dropped.

**Mid-rail followers drawn at the diodes' width.** xmno and xmpo are drawn as 20 fingers of W 2.5 and W 10, the widths of the diodes whose shift they take back, so that the narrow-width shift of VGS is the same in diode and follower. vmid then sits 13.3 mV over vdd/2 instead of 17.6 mV (the mid-rail load bench read 1.81332 V extracted and 1.81333 V on a schematic with the fingers typed, against 1.81764 V before), and the fold-source stress in the disabled ramp rose by 4 to 6 mV. The schematic now types the followers as these fingers.

**The stress post skipped the other blocks.** crest.stress took every include with an absolute path for a kit model file, and signoff writes a configuration's `[spice] include` entries as absolute paths. A block configuration that includes the other blocks so, as crest_core.toml does, failed every post of the ramp bench ("subcircuit crest_trim_ctrl is not defined"). Listing the blocks in `[library]` instead made the post run, but signoff then judges the row as run on blocks with no layout, and the clean-clone run of commit 1948bb2 failed crest_midrail's spec check on it. The reader now skips only the files under PDK_ROOT and fails when PDK_ROOT is not set, so every block configuration includes the other blocks, and the ramp post of crest_midrail reads all 600 MOSFETs.

**capm spacing to other met3.** Magic refuses a capm closer than 1.34 um to met3 of another net (capm.11), where the layout note on this kit gives 0.5 um. The second stage keeps its dis2 plate 1.34 um from the Miller plates.

**Planted faults.** The Miller-plate and V0-divider faults once typed the wrong value into the schematic alone. With the blocks drawn that only breaks LVS, and the row the fault must fail never runs on a wrong circuit. Each patch now changes the layout script and the schematic alike, so LVS matches and the drawn circuit is wrong: the Miller fault reads 25.2 / 28.3 / 23.1 deg at tt, slow and fast with the second stage drawn (`signoff sim signoff/crest_stage2.toml loop` on a patched copy), and the fault check of crest.toml caught it at 17.4 deg (fast) in the clean-clone CI run of commit 1bf07dd.

**DAC cascode after vlogic returns.** With the bias drawn, stress_disabled at slow reads 1.925 V on xcaul of the core's DAC (1.901 V on the schematic), 26 us into the vlogic run. The bias starts about 90 ns later once vlogic returns, because kick and vbn carry 24 to 51 fF of extracted wiring, and the fold node fl overshoots to 2.735 V instead of 2.722 V before the cascode midpoint follows. With all four blocks drawn the clean-clone CI run of commit 1bf07dd reads 1.927 V there, the worst stress figure of the design, 23 mV within its limit, and no change was made.

## Figures of the sizing runs

These figures were taken on the schematic before the push-pull mid-rail, the logic edge filters and the edge-resolved stress benches were merged, so the gain and stress_off rows below describe the earlier mid-rail and benches. The README gives the figures of the current design.

Every figure comes from `signoff sim signoff/crest.toml BENCH --corner CORNER` on the schematic (untrimmed with `--samples 20`).

| Bench | tt | slow | fast |
|---|---|---|---|
| function error_mv | 0.225 | 0.248 | 0.201 |
| gain aol_db | 124.6 | failed (negative DC loop gain) | 118.7 |
| loop pm_deg, ugf_mhz | 80.0, 6.09 | 83.8, 5.31 | 76.5, 6.69 |
| step settle_ns | 248 | 356 | 144 |
| supply idd_ua | 290.4 | | |
| noise en_10k_nv | 45.7 | 42.4 | 51.8 |
| startup ready_us | 2.02 | 2.71 | 1.83 |
| untrimmed offset_mv (20 samples) | -1.65 to 2.04, sigma 1.24 | | |
| stress_on vmax_v (3.6 V; cold) | 1.845; 1.922 | 1.841; 1.939 | 1.922; 1.917 |
| stress_off vmax_v (3.6 V; cold) | 1.889; 1.956 | 1.904; 1.968 | 1.944; 1.946 |
| ramp vmax_v (worst of 4; cold) | 1.918; 1.899 | 1.897; 1.895 | 1.941; 1.902 |

The DAC reference is 144 units, which gives a 137 nA LSB current at tt (136 to 138 nA at the three corners) and, with gm1 of 288 uS, an output step of 0.476 mV.

## Known misses

**Whole-run time.** The plan gives a whole run 30 minutes on 8 cores. The clean-clone run of commit 94f4e9a took 6,418 s on 8 cores with 48,655 s of user plus system time, and the summed run time of the benches of crest was 41,320 s (model 17,328 s, trim 8,363 s, stress_off 6,963 s, ramp 3,918 s, stress_on 3,671 s). The clean-clone run of commit 562039a took 1,924 s with 13,877 s of user plus system time, and crest's benches summed 11,576 s (trim with the model 4,094 s, stress_off 3,378 s, stress_on 1,679 s, ramp 731 s, untrimmed 684 s). The clean-clone run of commit 42b09c6, with the same figures, took 1,514 s with 10,832 s, and crest's benches summed 9,151 s. With all four analog blocks drawn, the clean-clone run of commit 1bf07dd took 1,884 s with 13,320 s, and crest's benches summed 11,140 s, 22 % more. That CPU time alone needs 1,354 to 1,735 s a core on 8 cores, so the run is bound by it, and a 2-core machine would need 5,400 to 6,900 s if each run cost there what it cost here. No 2-core run has been made since commit 0145875. Five cuts are recorded:

| Attempt | Change | Result |
|---|---|---|
| 1 | stress benches: the fine windows cut to each edge's own transient, 500 ps after each edge | one stress_off condition from 28.5 to 15 minutes with the same worst device (see Failures met and their fixes), and 526 to 588 s in the run of commit b053e69 after a further cut of the fine windows |
| 2 | trim and model benches: the grids read from DC sweeps instead of one operating point each | a model sample from 3.5 minutes to about 1.5 minutes, the same readings to the printed digit |
| 3 | model bench: both fold gains from one nested sweep of the two test currents, and the slopes at 27 C from the grid already read | 23 analyses at 3.33 s on average to 19 at 3.76 s on tt sample 2, error_mv 0.0379 mV before and 0.0382 mV after |
| 4 | the trim bench measures the model's parameters in its own session, and reads every grid point from one index sweep a temperature and code (see Trim and untrimmed benches); the model bench is gone | trim and model from 25,691 to 4,094 s summed (3,252 s in the run of commit 42b09c6), the same codes and readings |
| 5 | stress benches: fine windows end 10 ns after each edge, and the ramp takes steps of up to 20 ns (see Cost of the stress benches) | stress benches from 14,552 to 5,788 s summed (4,575 s in the run of commit 42b09c6), vmax the same at every corner |

The planted V0 divider fault, which reruns the trim bench on 60 samples, runs with `--release` only. The time stays on the pending list.

**DAC cascode midpoints floated in a disabled supply ramp, on the extracted core.** In the disabled ramps of `signoff run signoff/crest.toml`, the lower DAC cascodes xcasl and xcasr (x226 and x695 of the extracted core) saw 2.12 V gate to drain at tt and slow and 1.98 V at fast, and 2.12 to 2.13 V at -40 C. While disabled, dis pulls vcd to vss, so the lower cascode is off, and the upper cascode (gate on vcn2 at 1.5 V) is off too once its source cl passes vcn2. cl and cr then had no DC path. The extracted netlist shows why they rose: each sits in its own p-well pocket (the body of the upper cascode), and the pocket couples 5.7 fF to the deep n-well on vdd, against about 6 fF to everything else, so the ramp lifted them to 2.1 V and nothing brought them down (2.05 V at 20 us, ss, -40 C). The schematic has no such coupling and read 1.814 V.

A first keeper, an NMOS from cl to vcn2 with its gate on dis, did not hold: dis and vcn2 both end near 1.8 and 1.5 V, so its gate sat only 0.28 V over its source, and at ss, -40 C it was off (2.14 V on xcasl). The keeper is now a PMOS from each midpoint to vcn2 with its gate on vcd and its n-well on vcn2 (xkpl and xkpr in crest_trimdac, drawn in a well of their own beside the fold pull-ups). With vcd at vss it is fully on whenever the midpoint is more than a threshold above vss, so cl and cr stay at vcn2. Enabled, its gate sits about 0.25 V under its source and its leakage is far below a unit's 70 nA and equal on both sides; function reads 0.2243 mV at tt as before (`signoff sim signoff/crest.toml function --corner tt`). `signoff sim signoff/crest.toml ramp --corner C` with the core extracted now reads, disabled at in 1.0 V: 1.814 V (tt), 1.814 V (slow), 1.910 V (fast, xpc3r of the bias), and 1.89 V at -40 C on all three, the logic rail itself; enabled: at most 1.827 V, and 1.890 V at -40 C. crest_core still ended SIGNOFF PASS (DRC, LVS and phase margin 73.9 deg), at 63,737 um2.

The core's tail cascode (xmtc) read up to 1.939 V in the sign-off cold conditions and 2.016 V at the crossing of ff with high R and C, -40 C and 3.6 V, about 1 us after the enable edge at in 2.3 V, because s rested near in while t fell to its running level. The pair-source bleed (see Mid-rail and edges) mends it. The same cause gave 2.02 V on xmt at ss, 125 C, 3.6 V in an earlier `make crossings` run, and that crossing has not been run again with the bleed.

The input noise at 10 kHz is 45.6 nV/rtHz at tt (42.4 and 51.4 at slow and fast) against the 30 nV/rtHz stretch row, in the clean-clone CI run of commit 1bf07dd with the four analog blocks extracted. The three recorded sizings above show that the pair and fold sources that meet it break the stress rows.

Not every signal-path device keeps 100 mV of VDS - VDSAT over the corners and crossings (`make margins`, see Saturation margins). The pair misses at every condition, because its VDS is VGS1 - VGS3 with one threshold for both devices.

Untrimmed sigma read 1.24 mV on 20 samples of the schematic against a design target of 1.2 mV. Over 200 samples of the extracted core it is 1.175 mV (`doc/mismatch.md`), so the target is met, and the trimmed drift over temperature correlates with the magnitude of the code by 0.53 over 60 samples, against 0.74 before the noise sizing.

The crossings in `doc/corners.md` were run again on commit 0145875 (schematic). Only the tail cascode at ff with high R and C, -40 C and 3.6 V missed a stress row there (2.01 V). With the pair-source bleed that crossing meets its stress rows (see Misses in the corner record), and the other crossings have not been run again.
