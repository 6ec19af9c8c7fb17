* crest-stack mid-rail generator

.subckt crest_midrail vdd vss vmid

* NMOS level: two diodes centred in the divider, so na = vdd/2 + VGS
xrtop vdd na vss sky130_fd_pr__res_high_po w=0.35 l=980
xmd1 na na n1 n1 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmd2 n1 n1 nm nm sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrbot nm vss vss sky130_fd_pr__res_high_po w=0.35 l=980

* PMOS level: the same with two PMOS diodes, so pb = vdd/2 - VSG
xrpt vdd pt vss sky130_fd_pr__res_high_po w=0.35 l=980
xmp1 p1 p1 pt pt sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 pb pb p1 p1 sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpb pb vss vss sky130_fd_pr__res_high_po w=0.35 l=980

* push-pull follower at 20 times the diode width: the NMOS sources and the PMOS sinks, each taking
* back the shift of its own diodes. Both aim at vdd/2 and share about 20 times the divider current.
* Each sees vdd/2 across it, so neither is stacked. Their fingers have the width of the diodes,
* so that the narrow-width shift of VGS is the same in both.
xmno_0 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_1 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_2 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_3 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_4 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_5 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_6 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_7 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_8 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_9 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_10 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_11 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_12 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_13 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_14 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_15 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_16 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_17 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_18 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmno_19 vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpo_0 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_1 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_2 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_3 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_4 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_5 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_6 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_7 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_8 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_9 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_10 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_11 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_12 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_13 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_14 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_15 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_16 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_17 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_18 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo_19 vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoupling, 3 pF, against the park-current step when out is kicked at a disable edge
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends crest_midrail
