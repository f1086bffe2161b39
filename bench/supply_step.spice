* LOGBIR settling after supply steps
.option num_threads=1
.include spice/logbir.spice

* Supply: power-up to the corner's supply and settle, a slow ramp to 1.62 V and settle, then
* a 1 us step to 1.98 V at 300 us and a 1 us step back at 400 us
vsupply vdd 0 pwl(0 0 10u {vdd} 150u {vdd} 200u 1.62 300u 1.62 301u 1.98 400u 1.98 401u 1.62)
vground vss 0 0
vsense vdd vdd_dut 0

* Device under test, loaded by its next stage
xdut vdd_dut vss ref cool trim4 trim3 trim2 trim1 trim0 logbir
* 2 pF: (31.47 + 0.15) um squared at 2 fF/um2
xload ref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Pin drivers at code 16 in the ambient range, kit inverters of standard-cell size. Their high
* inputs sit on the supply so that they follow its steps.
vcool_in cool_in vdd 0
xcool_p cool cool_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcool_n cool cool_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim4_in trim4_in vss 0
xtrim4_p trim4 trim4_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_n trim4 trim4_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim3_in trim3_in vdd 0
xtrim3_p trim3 trim3_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_n trim3 trim3_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim2_in trim2_in vdd 0
xtrim2_p trim2 trim2_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_n trim2 trim2_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim1_in trim1_in vdd 0
xtrim1_p trim1 trim1_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_n trim1 trim1_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
vtrim0_in trim0_in vdd 0
xtrim0_p trim0 trim0_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_n trim0 trim0_in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
save ref vdd
set wr_singlescale
set wr_vecnames

* Run once with gear integration, which keeps trapezoidal ringing out of the settling, and
* record from 250 us, 50 us before the first step. At tt, trapezoidal integration and a 0.02 us
* step each read the same settling and at most 2% less excursion than this run.
option method=gear
tran 0.05u 500u 250u 0.1u
wrdata supply_step.txt ref vdd
.endc
.end
