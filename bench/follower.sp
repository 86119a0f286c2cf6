* driverail follower error across the input range
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 0.9
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k
.csparam vstop={vdd-0.15}

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
dc VIN 0.15 $&vstop 0.01

* write the input and the output for the post script
wrdata follower.txt v(inp) v(out)
.endc
.end
