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
* Each sees vdd/2 across it, so neither is stacked.
xmno vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmpo vss pb vmid vmid sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6

* decoupling, 3 pF, against the park-current step when out is kicked at a disable edge
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends crest_midrail
