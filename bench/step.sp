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

XDUT VDD 0 IBIAS INP OUT OUT driverail

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
save v(out)
tran 2n 22u 0 5n

* rising step, final value at the end of its plateau
meas tran final_rise find v(out) at=11.9u
let err_rise = abs(v(out) - final_rise)
meas tran last_out_rise when err_rise=1m cross=last from=2u to=11.9u
let settle_us = (last_out_rise - 2u)*1e6
print settle_us

* falling step
meas tran final_fall find v(out) at=21.9u
let err_fall = abs(v(out) - final_fall)
meas tran last_out_fall when err_fall=1m cross=last from=12u to=21.9u
let settle_fall_us = (last_out_fall - 12u)*1e6
print settle_fall_us
.endc
.end
