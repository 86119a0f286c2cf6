* driverail rail-to-rail class-AB unity-gain buffer
.include driverail_bias.spice
.include driverail_core.spice
.include driverail_output.spice

.subckt driverail VDD VSS IBIAS INP INN OUT EN
Xbias VDD VSS IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB driverail_bias
Xcore VDD VSS INP INN NBIAS NCASC PBIAS PCASC SP SN GP GN driverail_core
Xoutput VDD VSS NBIAS PBIAS SP SN GP GN OUT RDY RDYB driverail_output
.ends driverail
