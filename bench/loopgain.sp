* driverail follower loop gain, Middlebrook voltage injection at INN
.include ../ip/driverail.spice
* rated load by default; rl far above 10 kOhm stands for no resistor
.param vcm={vdd/2} cl=20p rl=10k

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vcm}
RIN INS INP 2k

* loop broken between OUT and INN; INN is a gate, so the voltage injection alone is accurate
VINJ INN OUT dc 0 ac 1

XDUT VDD 0 IBIAS INP INN OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* load
RL OUT VMID {rl}
CL OUT 0 {cl}
VMID VMID 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn)
ac dec 40 1 1g

* write the loop gain for the post script
let loop = -v(out)/v(inn)
wrdata loopgain.txt loop
.endc
.end
