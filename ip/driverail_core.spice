* driverail core: input pairs and summing stage
.include driverail_input.spice
.include driverail_summing.spice

.subckt driverail_core VDD VSS INP INN NBIAS NCASC PBIAS PCASC SP SN GP GN
Xinput VDD VSS INP INN NBIAS PBIAS ND1 ND2 PD1 PD2 driverail_input
Xsumming VDD VSS NBIAS NCASC PBIAS PCASC ND1 ND2 PD1 PD2 SP SN GP GN driverail_summing
.ends driverail_core
