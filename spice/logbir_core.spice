* LOGBIR core

.subckt logbir_core vdd vss vref pbias nbias cool trim4 trim3 trim2 trim1 trim0

* diode sources, 11 units of I_B
xsource0 vd2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource10 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode pair
xd1 vss vss vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2 vss vss vd2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* M3 fixed part, 6 units: k = 1.5 at code 0
xm3a vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3b vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3c vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3d vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3e vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm3f vdd vd1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M3 binary trim units, LSB 0.7 um: k = 1.9 at code 16
xm3trim0 vdd gate0 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=8 ad=0.2 as=0.2 pd=1.98 ps=1.98
xm3trim1 vdd gate1 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
xm3trim2 vdd gate2 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=8 ad=0.81 as=0.81 pd=6.18 ps=6.18
xm3trim3 vdd gate3 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=8 ad=1.62 as=1.62 pd=11.78 ps=11.78
xm3trim4 vdd gate4 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=11.2 l=8 ad=3.25 as=3.25 pd=22.98 ps=22.98

* M4, 4 units: 224 um2 for offset, weak inversion
xm4a d4 vd2 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4b d4 vd2 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4c d4 vd2 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4d d4 vd2 cs34 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input tail, I_T = 2 units
xtail34a cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail34b cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim buffers from vdd
xtrimbufp0 trim0_inverted trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrimbufn0 trim0_inverted trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimbufp1 trim1_inverted trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrimbufn1 trim1_inverted trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimbufp2 trim2_inverted trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrimbufn2 trim2_inverted trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimbufp3 trim3_inverted trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrimbufn3 trim3_inverted trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimbufp4 trim4_inverted trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtrimbufn4 trim4_inverted trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim gate drivers from vd1
* The PMOS source and n-well sit on vd1, so an enabled unit sees exactly vd1 and draws no current.
xtrimgatep0 gate0 trim0_inverted vd1 vd1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten0 gate0 trim0_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep1 gate1 trim1_inverted vd1 vd1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten1 gate1 trim1_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep2 gate2 trim2_inverted vd1 vd1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten2 gate2 trim2_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep3 gate3 trim3_inverted vd1 vd1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten3 gate3 trim3_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep4 gate4 trim4_inverted vd1 vd1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten4 gate4 trim4_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* G mirror diode, 2 units
* Units stay at W 0.5 L 20 because a larger gate area at d4 slows the power-up, which M4 charges with under 0.1 uA.
xmirror0 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror1 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* G mirror output, 16 fixed units and 2 range units: G = 9, or 8 when cool
xmirror2 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror3 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror4 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror5 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror6 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror7 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror8 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror9 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror10 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror11 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror12 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror13 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror14 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror15 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror16 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror17 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* G mirror range units, 2 half units of G off when cool
* The step is 11 % of G because the simulated curvature needs about 150 uV/K less slope at -20 C.
xmirror18 mirror_range d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirror19 mirror_range d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmirrorswitchp x cool_buffered mirror_range vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorswitchn x cool_inverted mirror_range vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 and M2, native, W 2 L 11.6: W/L sets the PTAT gain for zero TC near mid code
xm1 vdd vref cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=11.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=11.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output tail, 16 fixed units and 2 range units: G I_T
xtail12a cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12b cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12c cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12d cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12e cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12f cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12g cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12h cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12i cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12j cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12k cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12l cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12m cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12n cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12o cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12p cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output tail range units, off when cool
xtail12q tail_range nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12r tail_range nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailswitch cs12 cool_inverted tail_range vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range buffers
xcoolinvp cool_inverted cool vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcoolinvn cool_inverted cool vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcoolbufp cool_buffered cool_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcoolbufn cool_buffered cool_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier tail, 4 units of I_B
xamptaila amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptailb amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptailc amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptaild amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier input pair, x inverting
xampplus amp_mirror d4 amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xampminus amp_stage x amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* error amplifier load
xampload0 amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampload1 amp_stage amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output follower, 10 units of I_B
* The follower n-well sits on vref, and its 5 uA keeps the vref pole above the loop bandwidth at 5 pF.
xfollower vss amp_stage vref vref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollowsource0 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource1 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource2 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource3 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource4 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource5 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource6 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource7 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource8 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollowsource9 vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation from x, 1.8 pF
xcomp x amp_stage sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
cwirevd1 vd1 vss 5f
cwirevd2 vd2 vss 5f
cwirecs34 cs34 vss 5f
cwirecs12 cs12 vss 5f
cwired4 d4 vss 5f
cwirex x vss 20f
cwirevref vref vss 20f
cwirestage amp_stage vss 5f
cwiretail amp_tail vss 5f
cwiremirror amp_mirror vss 5f
.ends logbir_core
