* LOGBIR core

.subckt logbir_core vdd vss vref x d4 pbias nbias cool_buffered cool_inverted trim4_buffered trim3_buffered trim2_buffered trim1_buffered trim0_buffered

* diode sources, 22 units of I_B
* Two units on D2 and twenty on D1 lift both diode voltages by about 20 mV at 85 C, which the
* input tail needs at slow_hot.
xsource0 vd2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 vd2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource10 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource11 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource12 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource13 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource14 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource15 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource16 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource17 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource18 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource19 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource20 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource21 vd1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode pair
xd1 vss vss vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd2 vss vss vd2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* M3, 10 units of W 6.67: W3/W4 near 0.58 at mid code, in weak inversion
* W 6.67 balances the trim reserve of the cooled range between slow_cold and fast_hot.
* M3, M4 and the trim units sit in one isolated p-well (deep n-well) with their bodies on cs34.
* Without body effect cs34 sits about 35 mV higher, which keeps the input tail saturated at 85 C.
xm3a vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3b vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3c vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3d vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3e vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3f vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3g vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3h vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3i vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92
xm3j vdd vd1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=6.67 l=16 ad=1.93 as=1.93 pd=13.92 ps=13.92

* M4 fixed part, 9 units of W 8.75
xm4a d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4b d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4c d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4d d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4e d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4f d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4g d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4h d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08
xm4i d4 vd2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=8.75 l=16 ad=2.54 as=2.54 pd=18.08 ps=18.08

* M4 trim units, bit k is 2^k units of W 2.37 L 16
* W4 runs from 152 um at code 0 to 79 um at code 31. W 2.37 keeps bit 4 about 2% inside its
* window at slow_cold and slow_hot, where the steps are largest.
* The units sit on M4 and a set bit turns its units off, so ln k is convex in the code and
* offsets the compression of the square law. Units on M3 left the low bits 28% above weight.
xm4trim0 d4 gate0 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim1a d4 gate1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim1b d4 gate1 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim2a d4 gate2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim2b d4 gate2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim2c d4 gate2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim2d d4 gate2 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3a d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3b d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3c d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3d d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3e d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3f d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3g d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim3h d4 gate3 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4a d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4b d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4c d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4d d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4e d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4f d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4g d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4h d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4i d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4j d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4k d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4l d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4m d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4n d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4o d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32
xm4trim4p d4 gate4 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt w=2.37 l=16 ad=0.69 as=0.69 pd=5.32 ps=5.32

* input tail, I_T = 4 units
xtail34a cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail34b cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail34c cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail34d cs34 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim gate drivers from vd2
* The PMOS source and n-well sit on vd2, so a unit left on sees exactly vd2 and draws no current.
xtrimgatep0 gate0 trim0_buffered vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten0 gate0 trim0_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep1 gate1 trim1_buffered vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten1 gate1 trim1_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep2 gate2 trim2_buffered vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten2 gate2 trim2_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep3 gate3 trim3_buffered vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten3 gate3 trim3_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgatep4 gate4 trim4_buffered vd2 vd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrimgaten4 gate4 trim4_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* G mirror diode, 4 units
* Units of W 1.5 L 20: L 20 is the longest pfet_01v8_lvt the models bin, and W 1.5 leaves
* about 100 mV to both M2's Vds and the amplifier's tail at sf, 1.62 V and -40 C.
xmirror0 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror1 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror2 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror3 d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* G mirror output, 12 units and 2 wide units fixed, 1 wide unit on range: G = 4, or 3.67 when cool
xmirror4 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror5 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror6 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror7 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror8 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror9 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror10 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror11 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror12 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror13 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror14 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmirror15 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* A wide unit carries 4/3 of a unit's current, so G stays 4 in the ambient range. W 2.04, not 2,
* makes up the lower current per width of the wider unit, which a scratch run at tt, ss and ff
* put within 1% of 4/3 at Vsg 0.8 V. Left at W 2 with the tail's at W 2.67, the ambient slope
* rose by 25 uV/K at slow_cold, because the tail then outgrew the mirror.
xmirror16 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=20 ad=0.59 as=0.59 pd=4.66 ps=4.66
xmirror17 x d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=20 ad=0.59 as=0.59 pd=4.66 ps=4.66

* G mirror range unit, off when cool
* 4/3 unit of 16 (8.3% of G) takes about 80 uV/K of slope off the cooled range. One unit left the
* cooled codes 2 to 6 codes below the ambient ones and code 1 at slow_cold.
xmirror18 mirror_range d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=20 ad=0.59 as=0.59 pd=4.66 ps=4.66
xmirrorswitchp x cool_buffered mirror_range vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorswitchn x cool_inverted mirror_range vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 and M2, native units of W 2 L 16
* M2 is six times M1, so M2 runs near moderate inversion and cs12 sits high. The output tail
* then stays stiff at 85 C, which takes about 0.8 uV/K2 off the curvature, and the PTAT gain
* rests more on the width ratio than on the pair's ratio, which narrows its process spread.
xm1a vdd vref cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b vdd vref cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2i x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2j x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2k x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2l x vd2 cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output tail, 12 units and 2 wide units fixed, 1 wide unit on range: G I_T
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
* A wide unit carries 4/3 of a unit's current, like the mirror's. W 2.58, not 2.67, makes up the
* higher current per width of the wider unit at nbias.
xtail12m cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.58 l=8 ad=0.75 as=0.75 pd=5.74 ps=5.74
xtail12n cs12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2.58 l=8 ad=0.75 as=0.75 pd=5.74 ps=5.74

* output tail range unit, off when cool
xtail12range tail_range nbias vss vss sky130_fd_pr__nfet_01v8 w=2.58 l=8 ad=0.75 as=0.75 pd=5.74 ps=5.74
xtailswitch cs12 cool_inverted tail_range vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends logbir_core
