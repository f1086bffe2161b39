* LOGBIR bias current reference

.subckt logbir_bias vdd vss pbias nbias kick

* moderate-inversion pair
* W6 L12 units keep the W/L of the earlier W10 L20 units, which set the pair voltage close to
* proportional to T, with a third of their gate area on pair_gate. I_B moves by less than 1%.
xpair_diode_1 diode_drain pair_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_diode_2 diode_drain pair_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_diode_3 diode_drain pair_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_diode_4 diode_drain pair_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 32 units, ratio 8: degenerate sits about 0.12 V below vdd
* Bodies on degenerate, so the ratio sets the voltage without body effect.
xpair_wide_1 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_2 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_3 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_4 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_5 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_6 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_7 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_8 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_9 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_10 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_11 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_12 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_13 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_14 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_15 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_16 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_17 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_18 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_19 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_20 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_21 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_22 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_23 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_24 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_25 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_26 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_27 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_28 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_29 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_30 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_31 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_wide_32 wide_drain pair_gate degenerate degenerate sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode the pair
* n-wells on the sources, like every pfet cascode here
* Both pair drains sit at the same potential, so drain-induced barrier lowering cancels and
* the supply moves both sides alike.
xdiode_cascode pair_gate cascode_bias diode_drain diode_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwide_cascode kick cascode_bias wide_drain wide_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* triode device in place of the resistor
* 3 units of W3.66: set I_B to 0.5 uA at tt
xtriode_1 degenerate triode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.66 l=10 ad=1.0614 as=1.0614 pd=7.9 ps=7.9
xtriode_2 degenerate triode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.66 l=10 ad=1.0614 as=1.0614 pd=7.9 ps=7.9
xtriode_3 degenerate triode_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3.66 l=10 ad=1.0614 as=1.0614 pd=7.9 ps=7.9

* gate diode on degenerate
* Sourced at degenerate, so the triode overdrive carries the pair voltage on top of the
* diode's own, and the loop amplifies offsets and supply steps less.
* Use pfet_01v8_hvt here, since its threshold sits about 60 mV above the triode's and that
* nearly constant offset pulls the law down to I_B ~ T^0.65 at tt.
* W5.5 sets the exponent, which falls as the gate diode widens.
xgate_diode_1 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_2 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_3 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_4 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_5 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_6 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_7 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xgate_diode_8 gate_drain triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
* cascode like the xnref feed, so both see the same drain voltage
xgate_cascode triode_gate cascode_bias gate_drain gate_drain sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loop mirror
* one string of 4 W4 L10 units per branch: W/L 0.1 as before, with a quarter of the gate area
* Shrink kick and pair_gate together. The loop has two slow poles there, and shrinking kick
* alone made it ring. Both together take the time constant at tt from 8.6 to about 3 us.
xmirror_diode_1 kick kick mirror_diode_1 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode_2 mirror_diode_1 kick mirror_diode_2 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode_3 mirror_diode_2 kick mirror_diode_3 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode_4 mirror_diode_3 kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy into the pair diode
xpair_source_1 pair_feed kick pair_source_1 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_2 pair_source_1 kick pair_source_2 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_3 pair_source_2 kick pair_source_3 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_4 pair_source_3 kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8_lvt: its gate is on kick, and only the lower threshold leaves the copy
* about 0.2 V of drain voltage at slow_cold.
xpair_cascode pair_gate kick pair_feed vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy into the gate diode
* No cascode here: triode_gate sits only 0.27 V above vss at slow_cold, which a copy and a
* cascode cannot share, and the copy alone keeps I_B within 0.4% of the cascoded value.
xgate_source_1 triode_gate kick gate_source_1 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_2 gate_source_1 kick gate_source_2 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_3 gate_source_2 kick gate_source_3 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_4 gate_source_3 kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy into pbias
xpref_source_1 pref_feed kick pref_source_1 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref_source_2 pref_source_1 kick pref_source_2 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref_source_3 pref_source_2 kick pref_source_3 vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref_source_4 pref_source_3 kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet_01v8_lvt for the same headroom reason as xpair_cascode
xpref_cascode pbias kick pref_feed vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy into nbias
* 9 units against 8 in the gate diode: xnref W4 L16 runs at 1.125 times the current of a
* W2 L8 unit at the same gate voltage, so the core's W2 L8 units carry I_B.
* Same flavour and size as the gate diode.
xnref_source_1 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_2 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_3 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_4 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_5 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_6 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_7 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_8 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_source_9 nref_feed triode_gate degenerate degenerate sky130_fd_pr__pfet_01v8_hvt w=5.5 l=20 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnref_cascode nbias cascode_bias nref_feed nref_feed sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W4 L16: four times the area of W2 L8 for lower offset and flicker noise
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias the pfet cascodes
* The cascodes are pfet_01v8_lvt with their n-wells on their sources, biased from a diode of the
* same kind sourced at degenerate. Their sources then sit a fixed overdrive difference below
* degenerate at every corner, where a gate referred to vss ran out of range at ss, 1.62 V, -40 C.
* W1 L32 as two units: its higher current density leaves the cascoded devices 0.22 to 0.5 V,
* over twice their saturation voltage, from -40 to 85 C at tt, slow_cold and fast_hot.
xcascode_diode_1 cascode_bias cascode_bias cascode_diode_1 cascode_diode_1 sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_diode_2 cascode_diode_1 cascode_bias degenerate degenerate sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink about 0.22 I_B from degenerate
* Gate the sink from kick, so that it opens the cascodes during start-up.
* W2 L80 as four units: large area, because this gate's noise reaches I_B through every cascode
xcascode_sink_1 cascode_bias kick cascode_sink_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink_2 cascode_sink_1 kick cascode_sink_2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink_3 cascode_sink_2 kick cascode_sink_3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink_4 cascode_sink_3 kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwire_pbias pbias vss 10f
cwire_nbias nbias vss 10f
cwire_kick kick vss 30f
cwire_pair_gate pair_gate vss 30f
cwire_degenerate degenerate vss 20f
cwire_triode_gate triode_gate vss 10f
cwire_cascode_bias cascode_bias vss 10f
cwire_diode_drain diode_drain vss 5f
cwire_wide_drain wide_drain vss 10f
cwire_gate_drain gate_drain vss 3f
cwire_nref_feed nref_feed vss 3f
cwire_pair_feed pair_feed vss 3f

cwire_pref_feed pref_feed vss 3f

.ends logbir_bias
