* driverail bias distribution

.subckt driverail_bias VDD VSS IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB

* reference diode and NMOS unit, 5 uA at gm/ID 16 (0.33 uA/um) for a low VDsat
XMN0 IREF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* gate filter, no DC current, keeps the reference's noise off the tails and sources.
* Magic extracts a 0.35 um res_high_po as res_high_po_0p35 with l the drawn body, and that model
* gives 11 to 14 % more than the generic one at equal l, so the netlist names the 0p35 model.
* Two segments of 8.635 um, as drawn, keep about the generic l = 20 um's 20.4 kOhm at tt.
XRNB1 IREF NBR VSS sky130_fd_pr__res_high_po_0p35 l=8.635
XRNB2 NBR NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=8.635
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS unit: the diode is 5/6 of a unit's width, so every W = 60 um PMOS mirror carries 6 uA
* (0.1 uA/um); the P tail's extra current holds the core's gm near VSS at ff, 1.62 V, 125 C
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=4 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* PCASC generator, 1.2 times the diode's width on one NMOS unit's 5 uA, in triode like a top source
XMP1 PREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* lvt diode at five times the cascode's current density, so the sources keep VDsat plus margin
XMP2 PCASC PCASC PREP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 PCASC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* NCASC generator, an NMOS unit three times as wide pushed into triode
* NREP sits low so the bottom mirror stays 54 to 67 mV above VDsat and the P pair keeps drain room at 0.15 V.
* Three 15 um fingers, the NMOS unit's, so the row matches and every NBIAS mirror stays in the
* unit's model bin; 3 um fingers kept W = 48 um but moved the units' current (12 mV of stack margin
* at ss_cold, 19 uA more quiescent current), while W = 45 um costs 2.3 mV of P pair drain room at ff_hot.
XMN3 NREP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=4 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
* lvt diode at about four times the cascode's current density
XMN4 NCASC NCASC NREP VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMP3 NCASC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* EN filter, an RC into a Schmitt trigger, so that a 100 ns pulse on EN leaves the buffer in its
* state. 215 kOhm and 1 pF at tt. At ff_cold (163 ns) the shortest pulse that switches the
* trigger is about 210 ns, twice the 100 ns, and the delay of about 0.4 us at ss keeps
* shutdown within 1 us.
* Four segments in series, as drawn, each with its own contact heads; 47.72 um each keeps the
* 214.7 kOhm of the generic l = 220 um at tt.
XREN1 EN EN1 VSS sky130_fd_pr__res_high_po_0p35 l=47.72
XREN2 EN1 EN2 VSS sky130_fd_pr__res_high_po_0p35 l=47.72
XREN3 EN2 EN3 VSS sky130_fd_pr__res_high_po_0p35 l=47.72
XREN4 EN3 ENRC VSS sky130_fd_pr__res_high_po_0p35 l=47.72
XCEN ENRC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Schmitt trigger, ENFB high in power-down
* lvt PMOS stack, so ENFB is held high from the first few hundred mV of a supply ramp. At 1 um by
* 2 um it is fast enough at ss to add little to the RC's delay, and a rejected pulse costs
* about 0.2 uA of supply current averaged over 2 us at ff_hot.
XMSP1 ENSP ENRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 ENFB ENRC ENSP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard-Vt NMOS stack, off in power-down, twice as wide as the PMOS to put the thresholds
* near 0.35 and 0.7 of VDD
XMSN2 ENFB ENRC ENSN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1 ENSN ENRC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback pair, sized for that hysteresis. The PMOS is off in power-down and standard-Vt.
XMSPF VSS ENFB ENSP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNF VDD ENFB ENSN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-up state of ENFB
XCENF ENFB VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* EN buffer, after the trigger. The device that holds each power-down level is lvt, so
* the buffer holds its state from the first few hundred mV of a supply ramp; the device
* that is off in power-down is standard-Vt, because an lvt one leaks about 0.3 uA at
* ff_hot. ENI powers up low and ENB high, each held by a small MIM to the rail it rests
* on. Near-minimum devices, the PMOS twice as wide, since each drives only gates.
XMEIP ENI ENFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEIN ENI ENFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCENI ENI VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMENP ENB ENI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENN ENB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCENB ENB VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reference switch, W/L of 5 because its VGS at ss_cold is only about 0.9 V
XMSW IBIAS ENI IREF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clamps released by EN: NBIAS to VSS, PBIAS to VDD, sized to empty PBIAS's 19 pF well within 1 us
XMCNB NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPB PBIAS ENI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamps released by ready: NCASC to VSS against XMP3, PCASC to VDD against XMN2
XMCNC NCASC RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPC PCASC RDY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias ready: a PMOS unit on PBIAS against half an NMOS unit on NBIAS. DET rises once
* the PMOS unit conducts 2.5 uA, about 40 % of its final 6 uA, and is reset while EN is low.
XMPD DET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMND DET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMNR DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready buffer, built like the EN buffer, RDYB powers up high and RDY low
XMRBP RDYB DET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN RDYB DET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCRDB RDYB VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMRDP RDY RDYB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDN RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRDY RDY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Wake-up aid: three more NMOS units pull PBIAS down until ready, so its 19 pF
* slews on 20 uA instead of 5 uA. Ready fires at 40 % of the unit current, above PBIAS's
* final level, so the aid never drags PBIAS past it. With the aid the buffer wakes in
* 1.8 us to 2.9 us over the corners and setpoints, inside the 5 us goal.
XMNA PAID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=4 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMSA PBIAS RDYB PAID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends driverail_bias
