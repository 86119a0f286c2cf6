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

XDUT VDD 0 IBIAS INP INN OUT driverail

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
save v(out) v(inp) v(inn)
ac dec 20 0.01 100meg
let gain = v(out)/(v(inp)-v(inn))
let gmag = db(gain)
meas ac gain_db find gmag at=0.01
meas ac ugf when gmag=0 cross=1
let ugf_mhz = ugf/1e6
print ugf_mhz
let inn_share = db(abs(v(inn)/v(inp)) + 1e-15)
meas ac inn_share_db find inn_share at=ugf
.endc
.end
