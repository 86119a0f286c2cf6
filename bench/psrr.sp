* driverail supply rejection, follower at mid-supply
.include ../ip/driverail.spice

* supply carries the AC, bias reference hangs from it
VDD VDD 0 dc {vdd} ac 1
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vdd/2}
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
save v(out)
ac dec 20 10 10meg
let rej = -db(v(out))
meas ac psrr_db find rej at=10k
.endc
.end
