* driverail folded-cascode summing stage

.subckt driverail_summing VDD VSS NBIAS NCASC PBIAS PCASC ND1 ND2 PD1 PD2 SP SN GP GN

* top sources, four PMOS units (20 uA), 480 um2 a device for 0.7 mV of offset
XMPS1 ND1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9
XMPS2 ND2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=4 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9

* top cascodes, lvt for headroom under GP, gm/ID 14 at 17 uA
XMPC1 GP PCASC ND1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMPC2 SP PCASC ND2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* bottom cascodes, lvt, 2 uA/um at 20 uA
XMNC1 GN NCASC PD1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 SN NCASC PD2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom mirror, NMOS unit density at 20 uA, 96 um2 a device for 1 mV of offset
* input side senses SN, the top of its own cascode (wide-swing connection)
XMNB2 PD2 SN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMNB1 PD1 SN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* estimated wire loads
cw_nd1 ND1 VSS 30f
cw_nd2 ND2 VSS 30f
cw_pd1 PD1 VSS 30f
cw_pd2 PD2 VSS 30f
cw_sp SP VSS 15f
cw_sn SN VSS 15f
cw_gp GP VSS 20f
cw_gn GN VSS 20f

.ends driverail_summing
