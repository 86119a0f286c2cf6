* driverail high glitch on EN in power-down
.include ../ip/driverail.spice
.param vset=0.15

* Gear integration, because trapezoidal ringing of a few uA in the supply current would hide the standby current
.options method=gear

* supply ramps from 0 V in 10 us, with an ammeter in the buffer's own VDD
VDD VSUP 0 pwl(0 0 10u {vdd})
VAMM VSUP VDD 0

* reference from a pfet_01v8 mirror on a supply of its own, as the chip feeds it
VREF VREF 0 pwl(0 0 10u {vdd})
IREF MIRROR 0 pwl(0 0 10u 5u)
XMR1 MIRROR MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMR2 IBIAS MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
RB VREF IBIAS 10meg
CB VREF IBIAS 1p

* EN low from the chip's logic through 1 kOhm, then high for 100 ns between its 50 %
* crossings at 15 us, once the load has brought OUT to its power-down value
VEN ENS 0 pwl(0 0 15u 0 15.01u {vdd} 15.1u {vdd} 15.11u 0)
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
save v(out) i(vamm)
tran 5n 20u 0 20n

* largest move of OUT from its power-down value, until 5 us after the pulse
meas tran out_before find v(out) at=14.99u
let shift = abs(v(out) - out_before)
meas tran shift_max max shift from=14.99u to=20u
let glitch_off_mv = 1000*shift_max

* supply current over the 2 us after the pulse's falling 50 % crossing
meas tran supply_after avg i(vamm) from=15.105u to=17.105u
let glitch_off_ua = 1e6*supply_after
print glitch_off_mv glitch_off_ua
.endc
.end
