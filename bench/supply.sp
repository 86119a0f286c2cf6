* driverail quiescent current
.include ../ip/driverail.spice

* supply, with an ammeter in the buffer's own VDD
VDD VSUP 0 {vdd}
VAMM VSUP VDD 0
IB VSUP IBIAS 5u
RB VSUP IBIAS 10meg
CB VSUP IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vdd/2}
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VSUP 0
REN ENS EN 1k

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1

* average the current from VDD once settled
save i(VAMM)
tran 20n 20u 0 20n
meas tran iq avg i(VAMM) from=15u to=20u
let iq_ua = 1e6*iq
print iq_ua
.endc
.end
