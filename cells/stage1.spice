* crest-stack first stage

.subckt stage1 vdd vss in inn fl fr o1 vbn vbp vct vcp1 vcnm

* tail, 40 uA; the cascode holds the sink near 0.15 V VDS and takes the rise of s when disabled
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmtc s vct t t sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6

* input pair at the density of the bias reference device, gm/ID about 16, gm1 about 320 uS
xm1a da in s s sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b db inn s s sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tracking cascodes, gate on their own pair gate; 15x the W/L of the pair keeps VDS1 near 0.1 V
xm3a fr in da da sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.6 ps=480.6
xm3b fl inn db db sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.6 ps=480.6

* fold sources, 30 uA each
xpsl fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpsr fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* fold cascodes; vcp1 places F at V0 - VGS3
xpc1l yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc1r yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second cascodes, gate on vss: y sits one VSG above ground and splits F - o1
xpc2l ml vss yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r o1 vss yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-voltage cascoded mirror, 10 uA a side
xncl ml vcnm sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr o1 vcnm sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml sl ml vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnmr sr ml vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends stage1
