* LOGBIR top level

.subckt logbir vdd vss vref cool trim4 trim3 trim2 trim1 trim0
xstartup vdd vss nbias kick hold logbir_startup
xbias vdd vss pbias nbias kick logbir_bias
xpins vdd vss cool trim4 trim3 trim2 trim1 trim0 cool_buffered cool_inverted trim4_buffered trim3_buffered trim2_buffered trim1_buffered trim0_buffered logbir_pins
xcore vdd vss vref x d4 pbias nbias cool_buffered cool_inverted trim4_buffered trim3_buffered trim2_buffered trim1_buffered trim0_buffered logbir_core
xamp vdd vss vref x d4 pbias nbias hold logbir_amp
.ends logbir
