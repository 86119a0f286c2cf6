* driverail bias distribution

.subckt driverail_bias VDD VSS IBIAS NBIAS NCASC PBIAS PCASC

* reference diode and NMOS unit, 5 uA at gm/ID 12 (0.83 uA/um, L = 4 for matching and ro)
XMN0 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gate filter, no DC current, keeps the reference's noise off the tails and sources
XRNB IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS unit, 5 uA at gm/ID 12 (0.17 uA/um)
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* PCASC generator, replica of the top source pushed into triode by 1.2 times its width
XMP1 PREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=4 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* lvt diode at five times the cascode's current density, so the sources keep VDsat plus margin
XMP2 PCASC PCASC PREP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 PCASC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NCASC generator, replica of the bottom mirror pushed into triode by 1.2 times its width
XMN3 NREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=4 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* lvt diode at five times the cascode's current density
XMN4 NCASC NCASC NREP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 NCASC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* estimated wire loads
cw_nbias NBIAS VSS 60f
cw_pbias PBIAS VSS 60f
cw_ncasc NCASC VSS 30f
cw_pcasc PCASC VSS 30f
cw_ibias IBIAS VSS 10f

.ends driverail_bias
