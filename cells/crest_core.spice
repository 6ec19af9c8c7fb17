* crest-stack drawn core: first stage and trim DAC

.include crest_trimdac.spice

.subckt crest_core vdd vss in inn o1 vbn vbp vct vcp1 vcp2 vmid dis iref vcd vcn2
+ sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0

* The tail's gate follows vbn through 0.5 us, so at an enable edge the fold sources are on before
* the pair draws current; otherwise the pair empties F and the fold sources see most of vdd. At a
* disable edge dis stops the tail at once, for the same reason.
xrtn vbn vbnt vss sky130_fd_pr__res_high_po w=0.35 l=490
xctn vbnt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xtoff vbnt dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 40 uA; the cascode holds the sink near 0.2 V VDS and takes the rise of s when disabled
xmt_0 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_1 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_2 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_3 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_0 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_1 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_2 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_3 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_4 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_5 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_6 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_7 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail keeper: while disabled s rests near in and the sink leaks t down to about 0.3 V, which left
* the cascode 1.97 V drain to source in a disabled ramp at in 2.3 V on the extracted core. dis ties t
* up towards vmid, so the cascode and the sink share the drop. Enabled, its gate sits at vss.
xmtk vmid dis t t sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pair-source bleed: while the tail is stopped about 0.25 uA holds s near its running level, so the
* tail cascode does not take s from near in down to t when the sink starts. The switch's gate is t,
* which the keeper holds high only while the tail is stopped.
* xmbc: cascode on vcn2, so the two lower devices see 1.4 V at most
* xmbl: always on, because a limiter switched at the disable edge drew its channel charge out of bx
xmbc s vcn2 bx bx sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbs bx t by by sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbl by vct vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 256 um2 a side for its flicker noise, 8 fingers a side for a common-centroid array;
* gm/ID about 17, gm1 about 320 uS. A larger pair couples the input step through its Cgs and s into
* the opposite fold node and overstresses the fold sources.
xm1a_0 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_1 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_2 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_3 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_4 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_5 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_6 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_7 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_0 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_1 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_2 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_3 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_4 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_5 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_6 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_7 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pair-drain tie, 1 MOhm: disabled at in 2.3 V, s sits above inn, so xm1b and xm3b are both off and db
* rests on leakage alone; the DC operating point then fails gmin and source stepping. The tie holds
* db at da. Running, da and db sit within a few mV of each other, so it carries a few nA at most.
xrdd da db vss sky130_fd_pr__res_high_po w=0.35 l=980

* tracking cascodes, gate on their own pair gate; 30x the W/L of the pair keeps VDS1 near 0.12 V
xm3a_0 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_1 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_2 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_3 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_4 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_5 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_6 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_7 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_8 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_9 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_10 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_11 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_12 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_13 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_14 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_15 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_16 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_17 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_18 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_19 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_20 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_21 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_22 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_23 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_0 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_1 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_2 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_3 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_4 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_5 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_6 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_7 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_8 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_9 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_10 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_11 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_12 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_13 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_14 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_15 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_16 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_17 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_18 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_19 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_20 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_21 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_22 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_23 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources, 50 uA each; more than the whole tail, so a full slew never empties a fold node.
* L 2 keeps their flicker noise down; longer ones load vbp so much that they run on after a disable
* edge and F rises over the tracking cascodes. W/L is 30 % over the bias mirror, whose L is 1.
xpsl_0 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_1 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_2 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_3 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_4 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_5 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_6 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_7 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_8 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_9 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_10 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_11 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_12 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_0 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_1 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_2 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_3 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_4 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_5 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_6 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_7 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_8 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_9 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_10 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_11 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_12 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold-node capacitors, 2 pF each: they hold F against the input step, which reaches F through
* the Cgd of the tracking cascode and through the pair (Cgs, s), so the fold sources stay under 1.95 V
xcfl fl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcfr fr vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* fold-node bleeds, 250 kOhm to vmid: with the fold sources off (disabled, or in a supply ramp)
* they hold F near vmid instead of on leakage, fast enough to follow a 10 us ramp through the
* fold-node capacitance; running, both draw the same 2 uA
xrbl fl vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
xrbr fr vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
* weak pull-ups lift that resting level to about vmid + 0.15 V, so the fold sources keep margin while
* F lags vmid at the end of a supply ramp
xpul fl vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpur fr vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fold cascodes at the density of their bias replica; vcp1 places F just under V0 - VGS3
xpc1l_0 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_1 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_2 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_3 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_4 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_5 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_0 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_1 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_2 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_3 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_4 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_5 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second cascodes: y sits one VSG above vcp2 and splits F - o1
xpc2l_0 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2l_1 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2l_2 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_0 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_1 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_2 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode-midpoint bleeds, 1 MOhm to vmid: disabled, they rest y near 1 V instead of on leakage, so the
* fold cascodes do not see F - y near 2 V while F rises at an enable edge
xryl yl vmid vss sky130_fd_pr__res_high_po w=0.35 l=980
xryr yr vmid vss sky130_fd_pr__res_high_po w=0.35 l=980

* self-biased low-voltage cascode mirror, 30 uA a side, L 12 for its flicker noise: the 0.2 V
* across xrm biases the cascodes
* from the mirror's own current, so the input node never floats while the fold conducts
* (a separate cascode tap lags the fold current in a supply ramp and lets ml rise to vdd)
xrm mt ml vss sky130_fd_pr__res_high_po w=0.69 l=14
xncl_0 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_1 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_2 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_0 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_1 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_2 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_0 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnml_1 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnml_2 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnml_3 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnml_4 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnml_5 sl ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_0 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_1 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_2 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_3 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_4 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnmr_5 sr ml vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* trim DAC into the fold nodes
xdac vss iref fl fr vcd vcn2 dis sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0
+ crest_trimdac

* wire estimates, 0.1 fF/um of the planned routes
cwfl fl vss 15f
cwfr fr vss 15f
cws s vss 30f
cwda da vss 20f
cwdb db vss 20f
cwyl yl vss 15f
cwyr yr vss 15f
cwmt mt vss 25f
.ends crest_core
