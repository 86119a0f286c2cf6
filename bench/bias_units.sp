* driverail bias unit currents
.include ../ip/driverail_core.spice
.include ../ip/driverail_output.spice

* supply ramps from 0 V in 10 us, the reference current with it
VDD VDD 0 pwl(0 0 10u {vdd})
IB VDD IBIAS pwl(0 0 10u 5u)
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* EN tied high by the chip's logic through 1 kOhm, so it ramps with the supply
VEN ENS VDD 0
REN ENS EN 1k

* setpoint at mid-supply through the DAC's output resistance, ramped with the supply
VIN INS 0 pwl(0 0 10u {vdd/2})
RIN INS INP 2k

* bias block, loaded by the core and the output stage in a follower
Xbias VDD 0 IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB driverail_bias
Xcore VDD 0 INP OUT NBIAS NCASC PBIAS PCASC SP SN GP GN driverail_core
Xoutput VDD 0 NBIAS PBIAS SP SN GP GN OUT RDY RDYB driverail_output

* rated load, its return ramped with the supply
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 pwl(0 0 10u {vdd/2})

* Replica units, each drain held by its own ammeter. The control section moves the drains to
* the N tail's and the top sources' drain levels, the loads that set the summing stage's branches.
* NMOS unit, as XMN0 to XMN2
XRN RND NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
VRN RND 0 0.4
* PMOS unit, as XMP1, XMP3 and every W = 60 um mirror on PBIAS
XRP RPD PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
VRP RPD 0 1.5
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(rdy) v(xcore.xinput.ntail) v(xcore.nd1) i(VRN) i(VRP)

* find the loads' drain levels once awake
tran 20n 30u 0 20n
meas tran ntail_v avg v(xcore.xinput.ntail) from=25u to=30u
meas tran nd1_v avg v(xcore.nd1) from=25u to=30u
print ntail_v nd1_v

* power up again with the replica drains at those levels
alter VRN dc = ntail_v
alter VRP dc = nd1_v
tran 20n 30u 0 20n

* ready must fire on the ramp and stay high
meas tran ready_time when v(rdy)=vhalf rise=1
meas tran ready_end_v find v(rdy) at=30u
let ready_us = 1e6*ready_time
print ready_us ready_end_v

* unit currents once settled
meas tran nunit avg i(VRN) from=25u to=30u
meas tran punit avg i(VRP) from=25u to=30u
let nunit_ua = -1e6*nunit
let punit_ua = 1e6*punit
print nunit_ua punit_ua
if ready_end_v > vhalf
  let unit_ratio = punit_ua/nunit_ua
  print unit_ratio
else
  echo "bias_units: RDY fell back low, no unit ratio"
end
.endc
.end
