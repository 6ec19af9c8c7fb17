* crest-stack mid-rail generator

.subckt crest_midrail vdd vss vmid

* divider with two diodes in the middle: na = vdd/2 + VGS, about 1.1 uA at 3.3 V
xrtop vdd na vss sky130_fd_pr__res_high_po w=0.35 l=980
xmd1 na na n1 n1 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 n1 n1 nm nm sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbot nm vss vss sky130_fd_pr__res_high_po w=0.35 l=980

* follower at 5x the diode width takes one VGS back off, so vmid = vdd/2 at every corner;
* the resistor below sinks the fold bleeds' current and the park current
xmno vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrsink vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=196

* decoupling, 3 pF: the park current steps by several uA when out is kicked at a disable edge,
* and the follower alone lets vmid dip by 0.15 V
xcmid1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmid3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends crest_midrail
