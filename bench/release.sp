* driverail output stage release on the first wake
.include ../ip/driverail.spice
.param vset={vdd/2}

* Gear integration, as in the powerdown bench
.options method=gear

* supply ramps from 0 V in 10 us
VDD VDD 0 pwl(0 0 10u {vdd})

* Feed IBIAS as the chip does, from a pfet_01v8 mirror on a supply of its own. An
* ideal source into the open switch would drive the pin far above the rails.
VREF VREF 0 pwl(0 0 10u {vdd})
IREF MIRROR 0 pwl(0 0 10u 5u)
XMR1 MIRROR MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMR2 IBIAS MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
RB VREF IBIAS 10meg
CB VREF IBIAS 1p

* EN from the chip's logic, 10 ns edges through 1 kOhm: low through the ramp, up at 15 us
VEN ENS 0 pwl(0 0 15u 0 15.01u {vdd})
REN ENS EN 1k

* setpoint through the DAC's output resistance, ramped with the supply
VIN INS 0 pwl(0 0 10u {vset})
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* rated load, its return ramps with the supply
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 pwl(0 0 10u {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.xoutput.rel) v(xdut.gp) v(xdut.gn)
save @m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id]

* Cap the step at 1 ns, because a passage of 30 ns must be timed to a few percent. Run
* 15 us past EN, beyond the 10 us that wake_time allows, so the end has settled.
tran 1n 30u 0 1n

* write the release node, the gates and both output currents for the post script
let imop = abs(@m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let imon = abs(@m.xdut.xoutput.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
wrdata release.txt v(en) v(xdut.xoutput.rel) v(xdut.gp) v(xdut.gn) imop imon
.endc
.end
