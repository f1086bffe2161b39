* LOGBIR top level

.subckt logbir vdd vss vref cool trim4 trim3 trim2 trim1 trim0
xstartup vdd vss nbias kick logbir_startup
xbias vdd vss pbias nbias kick logbir_bias
xcore vdd vss vref pbias nbias cool trim4 trim3 trim2 trim1 trim0 logbir_core
.ends logbir
