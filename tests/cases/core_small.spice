* A cut-down extracted core for the block tests
.subckt logbir_core vdd vss vref x d4 pbias nbias cool_buffered cool_inverted trim4_buffered trim3_buffered trim2_buffered trim1_buffered trim0_buffered
X0 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X1 vss nbias cs34 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X2 cs34 cs34 cs34 cs34 sky130_fd_pr__nfet_01v8_lvt ad=1.93 pd=13.92 as=1.93 ps=13.92 w=6.67 l=16
X3 cs34 gate0 d4 cs34 sky130_fd_pr__nfet_01v8_lvt ad=0.69 pd=5.32 as=0.69 ps=5.32 w=2.37 l=16
X4 vdd pbias vd2 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X5 vdd pbias vd1 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X6 vss vss vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 vss vss vd2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 cs34 vd1 vdd cs34 sky130_fd_pr__nfet_01v8_lvt ad=1.93 pd=13.92 as=1.93 ps=13.92 w=6.67 l=16
X9 cs34 vd2 d4 cs34 sky130_fd_pr__nfet_01v8_lvt ad=2.54 pd=18.08 as=2.54 ps=18.08 w=8.75 l=16
X10 vd2 trim0_buffered gate0 vd2 sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.35
X11 vdd d4 d4 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=20
X12 vdd d4 x vdd sky130_fd_pr__pfet_01v8_lvt ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=20
X13 cs12 vd2 x vss sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X14 cs12 vd2 x vss sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X15 cs12 vref vdd vss sky130_fd_pr__nfet_05v0_nvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X16 vss nbias cs12 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
Cw0 cool_buffered cool_inverted 1.9e-14
.ends
