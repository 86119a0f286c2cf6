* driverail open-loop gain, loop closed at DC only
.include ../ip/driverail.spice
.param vcm={vdd/2}

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 dc {vcm} ac 1
RIN INS INP 2k

* DC-only feedback, INN returns to a quiet source at vcm
LFB OUT INN 1e9
CFB INN VREF 1
VREF VREF 0 {vcm}

XDUT VDD 0 IBIAS INP INN OUT EN driverail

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
save v(out) v(inp) v(inn)
ac dec 20 0.01 100meg

* write the gain and INN's share of the drive for the post script
let gain = v(out)/(v(inp)-v(inn))
let share = v(inn)/v(inp)
wrdata openloop.txt gain share
.endc
.end
