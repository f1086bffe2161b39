* LOGBIR operating point after power-up
.option num_threads=1
* The sign-off supplies the blocks it lists and keeps the others from these includes.
.include spice/logbir.spice
.include spice/logbir_core.spice
.include spice/logbir_amp.spice
.include spice/logbir_pins.spice
.include spice/logbir_bias.spice
.include spice/logbir_startup.spice

* Supply ramp and current probe
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
vsense vdd vdd_dut 0

* Device under test, loaded by its next stage
xdut vdd_dut vss ref cool trim4 trim3 trim2 trim1 trim0 logbir
* 2 pF: (31.47 + 0.15) um squared at 2 fF/um2
xload ref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Pin drivers at code 16, kit inverters of standard-cell size
vcool_in cool_in vss pwl(0 {vdd*(1-cool)} 1 {vdd*(1-cool)})
xcool_p cool cool_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcool_n cool cool_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim4_in trim4_in vss pwl(0 0 1 0)
xtrim4_p trim4 trim4_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_n trim4 trim4_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim3_in trim3_in vss pwl(0 {vdd} 1 {vdd})
xtrim3_p trim3 trim3_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_n trim3 trim3_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim2_in trim2_in vss pwl(0 {vdd} 1 {vdd})
xtrim2_p trim2 trim2_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_n trim2 trim2_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim1_in trim1_in vss pwl(0 {vdd} 1 {vdd})
xtrim1_p trim1 trim1_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_n trim1 trim1_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim0_in trim0_in vss pwl(0 {vdd} 1 {vdd})
xtrim0_p trim0 trim0_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_n trim0 trim0_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* Replicas for the saturation margins
* Voltage-controlled copies of the core's nodes drive one unit of M2 and of each tail, so the
* replicas load nothing in the core and work on an extracted core, whose devices are renumbered.
ereplica_x replica_x vss xdut.x vss 1
ereplica_vd2 replica_vd2 vss xdut.xcore.vd2 vss 1
ereplica_cs12 replica_cs12 vss xdut.xcore.cs12 vss 1
ereplica_cs34 replica_cs34 vss xdut.xcore.cs34 vss 1
ereplica_nbias replica_nbias vss xdut.nbias vss 1
xreplica_m2 replica_x replica_vd2 replica_cs12 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_tail12 replica_cs12 replica_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_tail34 replica_cs34 replica_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save ref vsense#branch xdut.xcore.vd1 xdut.xcore.vd2 xdut.xcore.cs34 xdut.xcore.cs12 xdut.x xdut.d4 @m.xreplica_m2.msky130_fd_pr__nfet_05v0_nvt[vdsat] @m.xreplica_tail12.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_tail34.msky130_fd_pr__nfet_01v8[vdsat]

* Power up and hold
tran 0.5u 1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata op.txt ref vsense#branch xdut.xcore.vd1 xdut.xcore.vd2 xdut.xcore.cs34 xdut.xcore.cs12 xdut.x xdut.d4 @m.xreplica_m2.msky130_fd_pr__nfet_05v0_nvt[vdsat] @m.xreplica_tail12.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_tail34.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
