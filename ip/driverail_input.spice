* driverail complementary input pairs

.subckt driverail_input VDD VSS INP INN NBIAS PBIAS ND1 ND2 PD1 PD2

* N pair, 60 um2 a device for 1 mV of offset, 5 uA a side in weak inversion (0.08 uA/um)
XMN1 ND1 INP NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMN2 ND2 INN NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* N tail, two NMOS units (10 uA)
XMNT NTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* P pair at the fixed 0.35 um, 122 um2 a device for 1.4 mV of offset (0.014 uA/um)
* n-well on VDD, so body effect lifts the common source clear of the bottom folding nodes near VSS
XMP1 PD1 INP PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 nf=35 ad=52.2 as=52.2 pd=370.4 ps=370.4
XMP2 PD2 INN PTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=350 l=0.35 nf=35 ad=52.2 as=52.2 pd=370.4 ps=370.4
* P tail, two PMOS units (10 uA)
XMPT PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1


.ends driverail_input
