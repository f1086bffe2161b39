* LOGBIR error amplifier

.subckt logbir_amp vdd vss vref x d4 pbias hold

* error amplifier tail, 6 units of I_B
* 3 uA gives the input pair enough gm to keep the Miller zero well above the unity-gain frequency.
xamptaila amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptailb amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptailc amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptaild amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptaile amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamptailf amp_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier input pair, x inverting
xampplus amp_mirror d4 amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xampminus amp_stage x amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

* Miller compensation from x, 5.6 pF
* 5.6 pF holds the unity-gain frequency near 330 kHz with the wide M2, where 3.9 pF left
* 51 deg at slow_cold and 5 pF.
xcomp x amp_stage sky130_fd_pr__cap_mim_m3_1 w=53 l=53

* floor on the G mirror diode current
* While vd2 still charges at power-up, M4 carries nothing, d4 floats up past the input pair's
* range and the follower's pull-up drives Vref to the supply. Sink the shortfall of a replica
* of the diode (the G mirror's own units) below I_B/4 from d4, so that d4 and x stay in range.
* I4 reads 0.35 to 0.63 I_B at codes 0 and 31, so the floor is off once the core runs.
xreplica_1 replica d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreplica_2 replica d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreplica_3 replica d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreplica_4 replica d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xreplica_diode replica replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compare four replicas with I_B
xcompare_1 deficit replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompare_2 deficit replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompare_3 deficit replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompare_4 deficit replica vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference deficit pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink the deficit from d4, gain 4
xdeficit deficit deficit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfill d4 deficit vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold amp_stage low until the amplifier tail runs
* At the end of the supply ramp amp_stage has followed x up through the Miller capacitor, so the
* follower is off when pbias wakes and its pull-up drives Vref toward the supply. Couple asleep to
* the supply with about 0.1 pF, so that the hold starts on, and clear it once pbias carries current.
xpower_on vdd asleep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwake awake pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwake_diode awake awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear asleep awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold amp_stage asleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold x on a falling floor until the bias is ready
* An nfet_01v8_lvt follower from hold keeps x no lower than one Vgs below hold, so x comes down onto
* d4 at the timer's rate and the amplifier lifts Vref in step. A fading current source on x let
* x fall freely to the clamp once M2's surplus outran it, and Vref slewed and peaked up to
* 515 mV at ff and ss, cold. Put the follower in an isolated p-well with its body on x, so that
* its threshold stays low enough for the floor to reach above d4 at 1.62 V. W10 L0.25 sources the
* surplus of a bias that overshoots three times within 0.1 V of threshold. W2 L0.5 needed 0.58 V
* at fs, 1.62 V and 85 C, where the floor then sat below d4 and Vref peaked 243 mV.
xfloor vdd hold x x sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bound x below d4
* When the tails wake with Vref still low, M2 pulls x far below d4, and the Miller capacitor carries
* the swing back into amp_stage, which winds up and lifts Vref. A pfet_01v8_lvt diode from d4 to x
* bounds the swing and sees no voltage once the loop settles.
xclamp x x d4 d4 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwirevref vref vss 20f
cwirestage amp_stage vss 5f
cwiretail amp_tail vss 5f
cwiremirror amp_mirror vss 5f
cwirereplica replica vss 3f
cwiredeficit deficit vss 3f
cwireasleep asleep vss 3f
cwireawake awake vss 3f
.ends logbir_amp
