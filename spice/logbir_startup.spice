* LOGBIR bias start-up

.subckt logbir_startup vdd vss nbias kick

* sense nbias
* twice the W/L of xnref: pulls sense to a few mV once nbias is up
xsense sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two long devices gated by nbias: full pull-up while nbias is low, about 0.1 uA at most once it is up
xpull_upper pull_middle nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_lower sense nbias pull_middle vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* invert sense
xinvert_p drive sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvert_n drive sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* inject into the loop mirror
* several uA while drive is low, and no current once drive sits at vdd
xinject kick drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
cwire_sense sense vss 2f
cwire_pull_middle pull_middle vss 1f
cwire_drive drive vss 2f

.ends logbir_startup
