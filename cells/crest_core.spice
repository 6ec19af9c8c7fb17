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

* tail, 40 uA; the cascode holds the sink near 0.15 V VDS and takes the rise of s when disabled
xmt t vbnt vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtc s vct t t sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6

* input pair at the density of the bias reference device, gm/ID about 16, gm1 about 320 uS
xm1a da in s s sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b db inn s s sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tracking cascodes, gate on their own pair gate; 15x the W/L of the pair keeps VDS1 near 0.1 V
xm3a fr in da da sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.6 ps=480.6
xm3b fl inn db db sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.6 ps=480.6

* fold sources, 50 uA each; more than the whole tail, so a full slew never empties a fold node
xpsl fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpsr fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* fold-node capacitors, 0.4 pF each: they hold F against the Cgd of the tracking cascode
* when the input steps 1.3 V in 1 ns, so the fold sources stay under 1.95 V
xcfl fl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcfr fr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* fold-node bleeds, 250 kOhm to vmid: with the fold sources off (disabled, or in a supply ramp)
* they hold F near vmid instead of on leakage, fast enough to follow a 10 us ramp through the
* fold-node capacitance; running, both draw the same 2 uA
xrbl fl vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
xrbr fr vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
* weak pull-ups lift that resting level to about vmid + 0.15 V, so the fold sources keep margin while
* F lags vmid at the end of a supply ramp
xpul fl vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpur fr vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fold cascodes at the density of their bias replica; vcp1 places F at V0 - VGS3
xpc1l yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xpc1r yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* second cascodes: y sits one VSG above vcp2 and splits F - o1
xpc2l mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpc2r o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascode-midpoint bleeds, 1 MOhm to vmid: disabled, they rest y near 1 V instead of on leakage, so the
* fold cascodes do not see F - y near 2 V while F rises at an enable edge
xryl yl vmid vss sky130_fd_pr__res_high_po w=0.35 l=980
xryr yr vmid vss sky130_fd_pr__res_high_po w=0.35 l=980

* self-biased low-voltage cascode mirror, 30 uA a side: the 0.2 V across xrm biases the cascodes
* from the mirror's own current, so the input node never floats while the fold conducts
* (a separate cascode tap lags the fold current in a supply ramp and lets ml rise to vdd)
xrm mt ml vss sky130_fd_pr__res_high_po w=0.69 l=12.5
xncl ml mt sl sl sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xncr o1 mt sr sr sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnml sl ml vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnmr sr ml vss vss sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
* trim DAC into the fold nodes
xdac vss iref fl fr vcd vcn2 dis sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0
+ crest_trimdac

* wire estimates
cwfl fl vss 15f
cwfr fr vss 15f
.ends crest_core
