* driverail folded-cascode summing stage

.subckt driverail_summing VDD VSS NBIAS NCASC PBIAS PCASC ND1 ND2 PD1 PD2 SP SN GP GN

* top sources, four PMOS units (20 uA), 960 um2 a device for 0.7 mV of offset
XMPS1 ND1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
XMPS2 ND2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=4 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5

* top cascodes, lvt at gm/ID 16 for the least VDsat under GP
XMPC1 GP PCASC ND1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMPC2 SP PCASC ND2 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* bottom cascodes, lvt, 1 uA/um at 20 uA
XMNC1 GN NCASC PD1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNC2 SN NCASC PD2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* bottom mirror, W/L of 60 for a VDsat near 0.1 V at ff_hot, 240 um2 a device for 1.3 mV of offset near VSS
* input side senses SN, the top of its own cascode (wide-swing connection)
XMNB2 PD2 SN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMNB1 PD1 SN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1


.ends driverail_summing
