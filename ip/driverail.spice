* driverail rail-to-rail class-AB unity-gain buffer
.include driverail_bias.spice
.include driverail_core.spice
.include driverail_output.spice

.subckt driverail VDD VSS IBIAS INP INN OUT
Xbias VDD VSS IBIAS NBIAS NCASC PBIAS PCASC driverail_bias
Xcore VDD VSS INP INN NBIAS NCASC PBIAS PCASC SP SN GP GN driverail_core
Xoutput VDD VSS NBIAS PBIAS SP SN GP GN OUT driverail_output
.ends driverail
