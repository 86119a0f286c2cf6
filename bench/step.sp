* driverail follower step, 0.4 V to 1.4 V and back
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint with 10 ns edges at 2 us and 12 us, through the DAC's output resistance
VIN INS 0 pwl(0 0.4 2u 0.4 2.01u 1.4 12u 1.4 12.01u 0.4 22u 0.4)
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
set wr_singlescale
set wr_vecnames
save v(ins) v(out)
tran 2n 22u 0 5n

* write the source and the output for the post script
wrdata step.txt v(ins) v(out)
.endc
.end
