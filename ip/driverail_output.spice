* driverail class-AB output stage

.subckt driverail_output VDD VSS NBIAS PBIAS SP SN GP GN OUT RDY RDYB

* floating current source, a copy of the class-AB control so both branches sit alike
* PMOS wells tied to their own sources here and in the control, because body effect starved the P stack at ss_cold
XMFP DFP VABP SP SP sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMFN DFN VABN SN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* always-on copies of the control's drain switches, so both branches drop the same
XMFPS DFP VDD SN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFPT DFP VSS SN VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFNS DFN VDD SP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFNT DFN VSS SP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* class-AB control, about half the branch current each, wide for a low VGS in the stacks
XMABP DABP VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMABN DABN VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Drain switches, open until release, so the control lines settle on their stacks while
* nothing crowbars between the gate clamps. Both are transmission gates: GP and GN sit
* near their quiescent levels in use, but in overload the loop takes each gate to the
* far rail, and an NMOS alone on GN's side capped GN a threshold below VDD, which cut
* the sunk short-circuit current at ss_cold from 6.3 mA to 1.3 mA. The PMOS on GN's
* side is standard-Vt, because it conducts only with GN high, where its gate drive is
* near VDD, and an lvt one raised the standby current at ff_hot from 1.03 to 1.17 uA.
* W/L of 10 keeps each drop under 10 mV at the quiescent half-branch current.
XMABPS DABP REL GN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMABPT DABP RELB GN VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMABNS DABN REL GP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMABNT DABN RELB GP VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* Control line ramps, 1.25 pF of MIM on each line. The presets follow the lines, so the
* gates leave their rails over a few hundred ns, and the gates' unequal travels reach OUT
* through CMP and CMN slowly enough for the load to take them up.
XCKP VABP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCKN VABN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Gate clamp release. GP and GN leave their rail clamps once copies of MABP and MABN
* both conduct a quarter unit (XMDB in series makes it both), and go to their presets.
* SN is freed at ready instead, so the bottom mirror takes the P pair's current first.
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

* Gate presets, flipped voltage followers that hold GP and GN from the clamps' release
* until the gates are freed. XMFA is a copy of MABP at 26 times its quiescent current
* density and holds GP where MOP carries under 1 % of its quiescent current. XMFB holds
* GN deeper, at 35 times MABN's density, because GN's 4.4 pF must travel about 1.2 times
* as far as GP's 5.4 pF for both gates to take the same charge from the control. Both
* follow the control lines, so the presets track the translinear loop over the corners.
* XMFAO and XMFBO take up the summing stage's branch current, which the steered input
* pairs move from 2 uA to 36 uA before the loop closes, so the presets do not follow the
* setpoint. After release the source switches cut the followers off and the resets turn
* XMFAO and XMFBO off.
* GP follower on one NMOS unit; XMFAO sinks up to 40 uA at ss_cold with FX under 0.9 V.
* XMFA's well is on GP, so SFA keeps a DC path once XMFAS opens; with the well on SFA
* the model bench's operating point at ff_hot needed source stepping.
XMFAS SFA REL GP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFA FX VABP SFA GP sky130_fd_pr__pfet_01v8_lvt w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMFAI FX NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMFAO GP FX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFAR1 FX RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFAR2 FX REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GN follower on one PMOS unit; XMFBO sources up to 60 uA with FY above 0.6 V
XMFBS SFB RELB GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB FY VABN SFB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFBI FY PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMFBO GN FY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFBR1 FY RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFBR2 FY RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Four NMOS units on GN while it is held, so XMFBO always has current to regulate.
* With the input pair steered low, GN's branch draws only about 2 uA, less than XMFB's own
* 6 uA, and GN would float up to where MON conducts.
XMFBK DFK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XMFBKS GN RELB DFK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Release. Copies of XMTP1 and XMTN1 sense the stacks' own current, which stays near
* zero while the control lines slew, and free the gates once both pass half a unit.
* Half a unit leaves the copies' mismatch a wide margin (at three quarters, two of 30
* samples at tt never released). RDN carries 0.8 pF, so it falls over a few hundred ns
* and the lines finish settling first. RDN is held high until the rail clamps have let go.
XMRP RDP TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.3 l=1 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18
XMRPS RDP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMRN RDN TN RBOTH VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMRB RBOTH RDP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNS RDN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 nf=3 ad=4.35 as=5.8 pd=31.16 ps=41.55
XMRNR RDN GDNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRDN RDN VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* release buffer, three inverters so REL and RELB switch within a few ns; each output
* rests on the rail that an lvt device holds, with a MIM for its power-up state
XMR0P RDNB RDN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR0N RDNB RDN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRDNB RDNB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMR1P RELB RDNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1N RELB RDNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2P REL RELB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2N REL RELB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends driverail_output
