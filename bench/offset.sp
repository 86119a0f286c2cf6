* driverail input offset, one mismatch sample a run
.include ../ip/driverail.spice
.param vcm={vdd/2}

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vcm}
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
save v(out) v(inp)
op
let offset_mv = 1000*(v(out) - v(inp))
print offset_mv
.endc
.end
