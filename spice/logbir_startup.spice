* LOGBIR bias start-up

.subckt logbir_startup vdd vss nbias kick hold

* set the start-up current
* A string of ten W0.5 L20 nfet_01v8 units with their gates on vdd sets I_FIX, 0.3 uA at slow_cold
* and 0.44 uA at fast_hot. It moves less over the corners than any pfet with its gate on vss.
xfixed_1 limit vdd fixed_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_2 fixed_1 vdd fixed_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_3 fixed_2 vdd fixed_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_4 fixed_3 vdd fixed_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_5 fixed_4 vdd fixed_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_6 fixed_5 vdd fixed_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_7 fixed_6 vdd fixed_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_8 fixed_7 vdd fixed_8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_9 fixed_8 vdd fixed_9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfixed_10 fixed_9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlimit limit limit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsupply demand limit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* take the bias current away
* Two W2 L8 units on nbias carry 2 I_B, so the shortfall ends once I_B reaches I_FIX/2, 0.3 to
* 0.4 of its final value at the corners, at DC as well as in a transient. With one unit the
* release sat near the final current at ff, 1.98 V and -20 C, and the start-up and the bias
* relaxed against each other.
xsense_1 demand nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_2 demand nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror the shortfall into kick
* Gain 16 in two steps: the pair gate's 1 V swing needs several uA to slew within the ramp.
xshortfall demand demand vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xturn source demand vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource source source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinject kick source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* time the release
* Charge hold to the supply while the start-up injects and let it fall slowly after, because the
* bias current overshoots 2.6 to 6.4 times and needs about 7 us to come back. A copy of four
* times the shortfall fills the 0.72 pF timer, and I_FIX/12 through W1 L48 empties it at 0.033
* to 0.047 V/us. The sink copies I_FIX and not I_B, since the gate charge of a long sink on nbias
* kicked the bias and Vref by 1.5 mV where hold reached ground.
xfill hold source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixed_copy sink limit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink sink sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_1 hold sink drain_1 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_2 drain_1 sink drain_2 vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrain_3 drain_2 sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimer hold vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* estimated wire loads
cwire_limit limit vss 2f
cwire_demand demand vss 3f
cwire_source source vss 2f
cwire_drain_1 drain_1 vss 2f
cwire_drain_2 drain_2 vss 2f
cwire_sink sink vss 2f
cwire_hold hold vss 10f

.ends logbir_startup
