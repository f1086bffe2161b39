* LOGBIR supply rejection
* bench/small_signal.py settles the power-up first and solves this deck's operating point from it.
.option num_threads=1
.include spice/logbir.spice

* Supply ramp and current probe
vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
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

.control
save ref
set wr_singlescale
set wr_vecnames

* Solve to a few hundred nanovolts
option reltol=1e-6 vntol=1e-9

* Find the operating point of the small-signal runs
op
let op_ref = v(ref)
print op_ref > psrr_op.txt

* Sweep the supply gain to vref
ac dec 20 10 10meg
wrdata psrr.txt ref
.endc
.end
