* driverail output leakage in power-down
.include ../ip/driverail.spice

* Gear integration, because trapezoidal ringing would swamp a current of a few nA
.options method=gear

VDD VDD 0 {vdd}

* reference from a pfet_01v8 mirror on a supply of its own, as the chip feeds it
VREF VREF 0 {vdd}
IREF MIRROR 0 5u
XMR1 MIRROR MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMR2 IBIAS MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
RB VREF IBIAS 10meg
CB VREF IBIAS 1p

* EN held low by the chip's logic through 1 kOhm
VEN ENS 0 0
REN ENS EN 1k

* setpoint through the DAC's output resistance
VIN INS 0 {vdd/2}
RIN INS INP 2k

* OUT forced to 0 V, then to VDD, with no load; INN senses it as in a follower
VOUT OUT 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd})

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

.control
set num_threads=1
save i(vout)
tran 10n 40u 0 50n

* current out of OUT at each rail, after the edge has settled
meas tran leak_low avg i(vout) from=15u to=20u
meas tran leak_high avg i(vout) from=35u to=40u
let output_leakage_ua = 1e6*max(abs(leak_low), abs(leak_high))
print output_leakage_ua
.endc
.end
