* driverail low glitch on EN while on
.include ../ip/driverail.spice
.param vset={vdd-0.15}

* supply ramps from 0 V in 10 us
VDD VDD 0 pwl(0 0 10u {vdd})

* reference from a pfet_01v8 mirror on a supply of its own, as the chip feeds it
VREF VREF 0 pwl(0 0 10u {vdd})
IREF MIRROR 0 pwl(0 0 10u 5u)
XMR1 MIRROR MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMR2 IBIAS MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
RB VREF IBIAS 10meg
CB VREF IBIAS 1p

* EN high from the chip's logic through 1 kOhm, ramped with the supply, then low for
* 100 ns between its 50 % crossings at 15 us, once OUT has settled
VEN ENS 0 pwl(0 0 10u {vdd} 15u {vdd} 15.01u 0 15.1u 0 15.11u {vdd})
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
save v(out)
tran 5n 20u 0 20n

* largest move of OUT from its level just before the pulse, until 5 us after it
meas tran out_before find v(out) at=14.99u
let shift = abs(v(out) - out_before)
meas tran shift_max max shift from=14.99u to=20u
let glitch_on_mv = 1000*shift_max
print glitch_on_mv
.endc
.end
