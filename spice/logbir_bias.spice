* LOGBIR bias current reference

.subckt logbir_bias vdd vss pbias nbias kick

* pbias diode, carries the loop current of the wide pair
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* copy into the pair diode
* 2 series by 2 parallel units: same W/L as xpref, four times its area for matching
xpair_source_a1 pair_feed pbias pair_source_a vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_a2 pair_source_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_b1 pair_feed pbias pair_source_b vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_source_b2 pair_source_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_cascode kick cascode_bias pair_feed vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* copy into the triode gate diode
xgate_source_a1 gate_feed pbias gate_source_a vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_a2 gate_source_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_b1 gate_feed pbias gate_source_b vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_source_b2 gate_source_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_cascode triode_gate cascode_bias gate_feed vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* copy into nbias
* one unit like xpref, so nbias carries the same current as pbias
xref_source ref_feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_cascode nbias cascode_bias ref_feed vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* bias the pmos cascodes
* long diode: holds the copies about 0.3 V from vdd at slow_cold
xcascode_diode cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half a pair diode: 0.25 uA, and its gate on kick opens the cascodes during start-up
xcascode_sink cascode_bias kick vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6

* weak-inversion pair
* W/L 5 at 0.5 uA, near weak inversion, so the pair holds degenerate near UT ln 16
xpair_diode kick kick vss vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 16 units of the pair diode
xpair_wide1 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide2 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide3 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide4 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide5 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide6 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide7 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide8 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide9 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide10 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide11 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide12 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide13 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide14 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide15 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xpair_wide16 wide_drain kick degenerate vss sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.6 ps=80.6

* cascode the wide pair
* nfet_01v8_lvt, gate on the pair gate: xpref leaves 0.33 V at slow_cold, and only the
* lower threshold keeps 0.1 V across the wide pair and 0.15 V across this device there.
* It shares the pair gate so that the start-up current into kick opens it.
xpair_cascode_a pbias kick wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=201 ps=201
xpair_cascode_b pbias kick wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=201 ps=201
xpair_cascode_c pbias kick wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=201 ps=201
xpair_cascode_d pbias kick wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=201 ps=201

* hold degenerate down during start-up
* Without this device the start-up current into kick can leave degenerate floating high
* with the triode device off, a second stable state. 5% of the pair diode W/L, so it takes
* about 5% of I_B in operation, with 64 um2 to keep its mismatch small.
xdegenerate_sink degenerate kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* triode device in place of the resistor
* 2 series by 2 parallel, W/L 0.086: sets I_B = 0.5 uA at tt
xtriode_a1 degenerate triode_gate triode_a vss sky130_fd_pr__nfet_01v8 w=1.72 l=20 ad=0.499 as=0.499 pd=4.02 ps=4.02
xtriode_a2 triode_a triode_gate vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=20 ad=0.499 as=0.499 pd=4.02 ps=4.02
xtriode_b1 degenerate triode_gate triode_b vss sky130_fd_pr__nfet_01v8 w=1.72 l=20 ad=0.499 as=0.499 pd=4.02 ps=4.02
xtriode_b2 triode_b triode_gate vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=20 ad=0.499 as=0.499 pd=4.02 ps=4.02

* triode gate diode
* 2 series by 2 parallel, W/L 0.05: strong inversion, so the triode overdrive goes as sqrt(I_B)
xgate_diode_a1 triode_gate triode_gate gate_diode_a vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_diode_a2 gate_diode_a triode_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_diode_b1 triode_gate triode_gate gate_diode_b vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_diode_b2 gate_diode_b triode_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias diode
xnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cancel the supply feed-through
* The overlap capacitance of the pair cascode carries the supply swing of pbias into kick,
* and the loop amplifies it above a few hundred Hz. This capacitor puts the same swing on
* degenerate, where it moves the current the other way. 16 x 16 um is about 0.5 pF.
xcancel vdd degenerate sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* estimated wire loads
cwire_pbias pbias vss 10f
cwire_nbias nbias vss 10f
cwire_kick kick vss 15f
cwire_wide_drain wide_drain vss 10f
cwire_degenerate degenerate vss 10f
cwire_triode_gate triode_gate vss 5f
cwire_cascode_bias cascode_bias vss 5f
cwire_pair_feed pair_feed vss 3f
cwire_gate_feed gate_feed vss 3f
cwire_ref_feed ref_feed vss 3f

.ends logbir_bias
