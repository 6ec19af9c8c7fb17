* crest-stack second stage

.subckt crest_stage2 vdd vss vlogic o1 out vmid ena vbp vcn3 vcp3

* common source, 120 uA, gm/ID about 10 for an output pole near 3 x UGF
xmcs cs o1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcn_0 out vcn3 cs cs sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn_1 out vcn3 cs cs sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn_2 out vcn3 cs cs sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcn_3 out vcn3 cs cs sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded load, 12x the bias branch; X sits just under V0
xmps_0 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_1 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_2 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_3 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_4 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_5 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_6 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_7 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_8 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_9 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_10 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps_11 x vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_0 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_1 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_2 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_3 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_4 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_5 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_6 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_7 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_8 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_9 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_10 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_11 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_12 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_13 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_14 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_15 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_16 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_17 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_18 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_19 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_20 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_21 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_22 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_23 out vcp3 x x sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* X bleed, 300 kOhm to vmid: it brings X down once the load stops at a disable edge, before the
* output kick through Cc reaches the cascode
xrxb x vmid vss sky130_fd_pr__res_high_po w=0.35 l=294

* Miller compensation, about 8.3 pF; the nulling resistor puts its zero under the output pole
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.69 l=8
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

* wire estimates, 0.1 fF/um of the planned routes
cwcz cz vss 20f
cwx x vss 30f
cwcs cs vss 10f
.ends crest_stage2
