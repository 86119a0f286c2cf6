* driverail class-AB output stage

.subckt driverail_output VDD VSS NBIAS PBIAS SP SN GP GN OUT RDY RDYB

* floating current source, a copy of the class-AB control so both branches sit alike
* PMOS wells tied to their own sources here and in the control, because body effect starved the P stack at ss_cold
XMFP SN VABP SP SP sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMFN SP VABN SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-AB control, about half the branch current each, wide for a low VGS in the stacks
XMABP GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMABN GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* P translinear stack, MOP and MABP scaled to one PMOS unit
XMTP1 TP TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.3 l=1 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
XMTP2 VABP VABP TP TP sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMNS VABP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* N translinear stack, MON and MABN scaled to one NMOS unit
XMTN1 TN TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMTN2 VABN VABN TN VSS sky130_fd_pr__nfet_01v8_lvt w=5.3 l=1 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18
XMPS VABN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* output pair, 137 uA quiescent at tt, W/L of 40 or more so the rail load is driven in triode
XMOP OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMON OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Miller capacitors, 4 pF of MIM each, with nulling resistors near 1/gm of each output device
XRZP GP ZP VSS sky130_fd_pr__res_high_po w=1 l=1.5
XCMP ZP OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRZN GN ZN VSS sky130_fd_pr__res_high_po w=1 l=1.5
XCMN ZN OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Power-down clamps. GP and GN are lvt like the output pair, so they hold the gates
* during a supply ramp before MOP or MON can conduct. They are 2 um long, because at
* 0.5 um their off-state output conductance on GP and GN cost 2 dB of DC gain at ff_hot.
XMCGP GP GDNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCGN GN GDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SP and SN hold against leakage alone, since the floating source is off while VABP and VABN are clamped
XMCSP SP RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCSN SN RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VABP and VABN hold against the stack sink and source, one unit each
XMCVP VABP RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCVN VABN RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate release. GP and GN stay clamped after ready until copies of MABP and MABN both
* conduct a quarter unit (XMDB in series makes it both), then follow the ramps from their
* rails together, so their moves cancel on OUT through CMP and CMN. SN is freed at ready
* instead, so the bottom mirror takes the P pair's current first; freed with GN, it would
* let GN rise on that current through the bottom cascodes and kick OUT.
* XMDPS and XMDNS are quarter units, and XMDB is wide enough not to limit the copy.
* GDP has no power-down reset, because GDN's own reset holds the clamps and a reset on
* GDP would put the whole supply across XMDP, 0.3 uA at ff_hot.
XMDP GDP VABP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMDPS GDP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=4 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMDN GDN VABN DBOTH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB DBOTH GDP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNS GDN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMDNR GDN RDY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGDN GDN VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* GDNB inverter, built like the EN buffer
XMGBP GDNB GDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGBN GDNB GDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGDNB GDNB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Release ramps: 5 pF of MIM on each control line, so the 5 uA stack sink and source move
* VABP and VABN at 1 V/us. MIM rather than MOS, because a MOS capacitor's value changes
* over the line's swing and the two ramps then reach their thresholds at different times.
XCKP VABP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCKN VABN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated wire loads
cw_vabp VABP VSS 10f
cw_vabn VABN VSS 10f
cw_gp GP VSS 40f
cw_gn GN VSS 40f
cw_out OUT VSS 80f
cw_rdy RDY VSS 40f
cw_rdyb RDYB VSS 40f

.ends driverail_output
