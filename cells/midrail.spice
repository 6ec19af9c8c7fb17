* crest-stack mid-rail generator

.subckt midrail vdd vss vmid

* divider string, about 1.5 uA at 3.3 V
xrtop vdd na vss sky130_fd_pr__res_high_po w=0.35 l=490
* level-shift diodes, sized for equal drops (strong-inversion NMOS, weak-inversion PMOS)
* so that their midpoint sits at vdd/2
xmnd na na nm nm sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd nb nb nm nm sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbot nb vss vss sky130_fd_pr__res_high_po w=0.35 l=490

* push-pull follower, 4:1 on the diodes so about 6 uA flows at rest
xmno vdd na vmid vmid sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpo vss nb vmid vmid sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* decoupling, against the logic edges that couple in through the gates on vmid
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends midrail
