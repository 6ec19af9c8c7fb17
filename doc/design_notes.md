# crest-stack design notes

These notes keep each design failure met while the first cut was brought up, with its cause and the fix that is in the cells now. Figures come from `signoff sim signoff/crest.toml BENCH --corner CORNER` runs of the schematic, unless a note says otherwise.

## Departures from the plan

The architecture is followed except where a run showed that a number in it could not hold. Each departure below keeps every limit of the specification.

| Item | Plan | Built | Reason |
|---|---|---|---|
| V0 generator | a ground-referenced 2.45 to 2.8 V, generator not specified | V0 = 0.6 vdd + 0.4 vlogic from a res_high_po divider, less 60 mV of replica load (2.42 to 2.86 V over the corners) | An amplifier that scales vlogic cannot be stacked once vlogic is lost: its pass device and input pair saw 3.6 to 3.8 V in the disabled runs. A passive mix needs no amplifier and stays defined in every state. A resistor from vlogic to vss draws more than the divider feeds in, so the logic rail only sources current. |
| X (stage-2 cascode midpoint) | 2.45 to 2.6 V | X = V0 through a replica of the stage-2 cascode (2.58 to 2.88 V) | X and F share V0. At 3.6 V with out at 1.0 V the cascode sees X - 1.0 V, which stays under 1.95 V. |
| DAC cascodes | one cascode a side on its own tap vcd | two a side: the lower on vcd (switch node near 0.5 V), the upper on vcn2 | At an enable edge the switches connect the switch node to a unit drain at 0 V, and a single cascode then sees all of F (2.3 V). |
| Fold mirror | low-voltage cascode mirror with a cascode tap | self-biased low-voltage cascode mirror (0.2 V across a res_high_po in the input branch) | A separate cascode tap lags the fold current in a supply ramp, and the mirror input rose to vdd (2.2 V on the mirror gates). |
| Fold sources | not given | 50 uA each against a 40 uA tail | A full slew must never empty a fold node. With 30 uA sources the 2.3 to 1.0 V step took the fold sources to 3.24 V. |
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

**Stress benches under-sampled the edges.** The old benches ran each transient at one maximum step (50 ns in stress_off), and DR-18 showed that 2 ps steps read higher. Each stress bench now keeps its coarse transients for the settled stretches and adds short runs from the operating point of the state before each edge: 10 ps steps for 100 to 300 ns over every input, enable, code and logic-rail edge, and 100 ps steps for 1 to 2 us after it, which covers the slewing and the start of the bias core. The ramp bench has no edge faster than the 10 us supply ramp itself (in, en and vlogic rise with the supply) and runs at a 2 ns maximum step. The stress measurement reads every stress_*.raw file of the run.

One condition takes 270 to 290 s of stress_off, 130 to 155 s of stress_on and 105 to 120 s for the four runs of a ramp row, on one core (`make crossings`). The coarse 50 ns stress_off took about 10 s, so a whole sign-off takes about 45 CPU minutes more, most of it in the five stress_off runs.

A rerun at half the step was made once, with every maximum step of the bench halved (5 ps over the edges, 50 ps after them, 5 ns in the coarse runs), at ss, -40 C, 3.6 V and vlogic 1.89 V. stress_off read 2.1125 V against 2.1128 V (the same xpdc, 289 ns after the enable edge), and the ramp at enable 1 and in 1.0 V read 1.9435 V against 1.9435 V (`signoff sim` on a copy of each deck with the steps halved, in build/halfstep).

## Known misses

The input noise at 10 kHz is 118 to 132 nV/rtHz against the 30 nV/rtHz stretch row. It is flicker noise of the 16 um2 input pair, the mirror and the fold sources, and it needs a pair of several hundred um2.

The tail sink runs at 0.11 to 0.15 V VDS at tt and slow, just under the 0.15 V window of the plan. The gain and function rows at the slow corner are met with it.

The bias taps miss the stress rows at the enable edge, on the schematic, once the edge is resolved. The 2 us after the edge, rerun at 100 ps, show the cascodes of the tap branches (xpdc, xptc, xp1c in crest_bias) at 2.10 V at tt and 3.6 V, and at 2.07 to 2.13 V at ss and ff, -40 C and 3.6 V (runs of `make crossings`, doc/corners.md). The 50 ns steps of the old stress_off read only 1.945 V. While disabled, vcd is pulled to vss, so in the vcd branch the lower cascode's source (xd, gate on vss) sits on leakage at 0.57 V (ff, -40 C). When the bias core starts, xpds lifts ad to vmid + VSG within a few ns, before xd has charged to its running VSG, and the upper cascode sees vmid plus the difference. Three changes in the start-up were tried at ff, -40 C, 3.6 V, vlogic 1.89 V: xmst at L 8 (2.087 V), a 0.9 pF capacitor on vbn (2.133 V) and a weak dis pull-down (2.127 V). None holds, because the race is inside the tap branch. It needs the lower cascode's source held near its running level while disabled, or its gate on a tap instead of vss. The same runs show the core's xmt at 2.02 V at ss, 125 C and 3.6 V about 0.8 us after the enable edge.
