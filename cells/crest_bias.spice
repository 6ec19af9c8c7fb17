* crest-stack bias

.subckt crest_bias vdd vss vlogic vmid ena dis vbn vbp vct vcn2 vcn3 vcd vcp1 vcp2 vcp3

* beta-multiplier core, 10 uA a branch at tt
* xn1 sets the current density of the input pair (gm/ID about 18, 1.25 uA/um)
xp1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1c x1 vmid a1 a1 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate on vss holds x1 one VSG above ground, so neither cascode sees the whole drop
* x1 keeper, as in every tap leg below
xp1d vbn vss x1 x1 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1k x1 vbn vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two cascodes: with the core stopped vbp rises to within a few hundred mV of vdd, and the upper
* one, gate on V0, keeps b3 near 2.3 V so neither sees more than about 1.1 V
xn2c2 vbp v0 b3 b3 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2c b3 vmid b2 b2 sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* K = 4, gm(xn1) = 1/Rs with Rs about 6.7 kOhm
xn2_0 b2 vbn r2 r2 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_1 b2 vbn r2 r2 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_2 b2 vbn r2 r2 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_3 b2 vbn r2 r2 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs r2 vss vss sky130_fd_pr__res_high_po w=0.35 l=6.5

* start-up: kicks vbn from vlogic while the core is off and dis is low, early in a supply ramp
* because vlogic rises with vdd; every node of it stays within vlogic, and its current comes from the
* logic rail rather than from vmid
xmst vlogic kick vbn vbn sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmku kick dis vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkd kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable: vmid-level inverter of ena with a second pull-up on vlogic. A falling vlogic rail stops
* the core at once even while the unpowered logic still holds ena partly high, because V0 falls
* with vlogic and would drag F away from vdd with the fold sources still running. The pull-down
* is on ena alone, since a series device there takes the ena edge on its gate-drain.
xmdp dis ena vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdq dis vlogic vmid vmid sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn dis ena vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkill vbn dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each tap below has a weak PMOS from vmid that is always on. It feeds a fraction of a uA into the
* tap, so a tap stays near its running level with the bias stopped, during a supply ramp and through
* the enable edges, instead of collapsing onto a leakage-defined level. vcp3 relaxes to vcn2 through
* a switch on ena instead, so X falls to about 2.3 V once the load stops and the output kick at a
* disable edge stays within 1.95 V of it.
* The midpoint of each two-cascode leg (x1, xt, x4, xd) has a keeper too, a weak PMOS from vmid with
* its gate on vbn. Without it the midpoint rests on leakage about 0.5 V under its running level, and
* when the bias starts the top device lifts the upper cascode's source within a few ns, long before
* the leg current has charged the midpoint, and the upper cascode passed 1.95 V. With vbn at vss
* the keeper holds the midpoint near its running level, and once vbn is up it carries little, so
* the taps move by 20 mV or less (vcp2 at ff, 125 C).
* vct, tail cascode gate: about 0.15 V of tail-sink VDS above the cascode VGS
xpts at vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xptc xt vmid at at sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xptd vct vss xt xt sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xptk xt vbn vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntd vct vct vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xptr vct vss vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vcn2, stage-2 NMOS cascode gate: two diodes, so the CS drain sits one VGS up
xp2s a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2c vcn2 vmid a2 a2 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2u vcn2 vcn2 n2m n2m sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2l n2m n2m vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a resistor from vmid rather than the weak PMOS: in a supply ramp vcn2 and vcn3 must follow vmid
* from the start, or the stage-2 NMOS cascode stays off while the load lifts out to vdd
xr2r vmid vcn2 vss sky130_fd_pr__res_high_po w=0.35 l=196

* vcn3, stage-2 NMOS cascode gate: a diode at the cascode's density on a wide, weakly inverted one,
* about 0.25 V under vcn2, so the cascode keeps its margin at out 1.0 V
xp3s a3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp3c vcn3 vmid a3 a3 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn3u vcn3 vcn3 n3m n3m sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xn3l n3m n3m vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* from vcn2 through a resistor, so the cascode conducts from the start of a supply ramp; a second
* resistor from vmid would add its charging current to the vmid lag at the end of the ramp
xr3r vcn2 vcn3 vss sky130_fd_pr__res_high_po w=0.35 l=196

* vcp2, gate of the fold second cascodes: 2.5 uA into 120 kOhm. The resistor also sets vcp2 near
* vss while the bias is stopped, where the gate sat before.
xp4s a4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp4c x4 vmid a4 a4 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp4d vcp2 vss x4 x4 sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp4k x4 vbn vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr4 vcp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=118

* vcd, DAC cascode gate: switch node B near 0.5 V
xpds ad vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdc xd vmid ad ad sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdd vcd vss xd xd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdk xd vbn vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndd vcd vcd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdr vcd vss vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* V0 = 0.6 vdd + 0.4 vlogic less 60 mV of load, the ground reference of the fold node and of X
* (2.42 to 2.86 V over the corners). The divider is stiff (20 kOhm seen from V0), so the 3 uA of the
* vcp3 replica costs the same 60 mV that 0.5 uA did on the earlier 120 kOhm one. The resistor from
* vlogic to vss draws more than the divider feeds in, so the logic rail only sources.
* The three resistors are drawn as interleaved units of 16.5 um, which hold the ratio exactly.
xr0a vdd v0 vss sky130_fd_pr__res_high_po w=0.35 l=33
xr0b v0 vlogic vss sky130_fd_pr__res_high_po w=0.35 l=49.5
xr0c vlogic vss vss sky130_fd_pr__res_high_po w=0.35 l=49.5

* vcp1: V0 less a tracking-cascode replica VGS and a fold-cascode replica VSG. The replica runs at
* six times the density of xm3a, so F sits about 50 mV under V0 - VGS3, which keeps the tracking
* cascodes under 1.95 V when F rises at a disable edge with out at 1.0 V.
* the diode above the replica keeps its VDS under 1.95 V when vlogic is lost and V0 falls to 0.6 vdd
xm3c vdd vdd m3d m3d sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3rep m3d v0 f0 f0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1rep vcp1 vcp1 f0 f0 sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc1 vcp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1r vcp1 vss vmid vmid sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vcp3: V0 less a stage-2 cascode replica VSG. The replica has the L of xmpc and three times its
* current density, so X sits just under V0 and tracks it over temperature; at 2 um it is also wide
* enough to escape the narrow-width shift of VSG, which alone lifts X by 0.1 V above V0 with a
* 0.42 um replica.
xpc3rep vcp3 vcp3 v0 v0 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3c vcp3 vmid n3 n3 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpc3r vcp3 ena vcn2 vcn2 sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decouple the cascode taps, 1 pF each: each drives the gate of a wide cascode whose source
* swings at the enable edges and in slewing, and the coupled kick would collapse the stack
xcct vct vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 vcn2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccd vcd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc1 vcp1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc3 vcp3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc3n vcn3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc4 vcp2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* hold the control nodes against the ena edges
xcdis dis vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xckick kick vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends crest_bias
