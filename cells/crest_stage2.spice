* crest-stack second stage

.subckt crest_stage2 vdd vss vlogic o1 out vmid ena vbp vcn2 vcp3

* common source, 120 uA, gm/ID about 10 for an output pole near 3 x UGF
xmcs cs o1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcn out vcn2 cs cs sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascoded load, 12x the bias branch; X sits at V0
xmps x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
xmpc out vcp3 x x sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* X bleed, 300 kOhm to vmid: it brings X down once the load stops at a disable edge, before the
* output kick through Cc reaches the cascode
xrxb x vmid vss sky130_fd_pr__res_high_po w=0.35 l=294

* Miller compensation, about 8.3 pF with a nulling resistor
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.69 l=3
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc3 cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcc4 cz out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* park resistor, 200 kOhm to vmid: with 18 pF on out, out must follow vmid through a 10 us
* supply ramp closely enough that X - out stays under 1.95 V when the load starts near the ramp's end
xrpark out vmid vss sky130_fd_pr__res_high_po w=0.35 l=196

* o1 clamp, driven like dis in the bias, so a lost vlogic rail closes it; the weak pull-ups make it
* slow against the park time constant
xmip dis2 ena vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiq dis2 vlogic vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin dis2 ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdis2 dis2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmcl o1 dis2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends crest_stage2
