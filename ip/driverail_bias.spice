* driverail bias distribution

.subckt driverail_bias VDD VSS IBIAS NBIAS NCASC PBIAS PCASC

* reference diode and NMOS unit, 5 uA at gm/ID 16 (0.33 uA/um) for a low VDsat
XMN0 IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* gate filter, no DC current, keeps the reference's noise off the tails and sources
XRNB IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS unit, 5 uA at gm/ID 14 (0.083 uA/um)
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* PCASC generator, replica of the top source pushed into triode by 1.2 times its width
XMP1 PREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* lvt diode at five times the cascode's current density, so the sources keep VDsat plus margin
XMP2 PCASC PCASC PREP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 PCASC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* NCASC generator, an NMOS unit 2.4 times as wide pushed into triode
* NREP sits low so the bottom mirror stays 65 to 85 mV above VDsat and the P pair keeps drain room at 0.15 V
XMN3 NREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
* lvt diode at about four times the cascode's current density
XMN4 NCASC NCASC NREP VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP3 NCASC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* estimated wire loads
cw_nbias NBIAS VSS 80f
cw_pbias PBIAS VSS 120f
cw_ncasc NCASC VSS 30f
cw_pcasc PCASC VSS 40f
cw_ibias IBIAS VSS 10f

.ends driverail_bias
