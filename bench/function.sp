* driverail power-up and setpoint staircase
.include ../ip/driverail.spice
.param vhalf={vdd/2} vtop={vdd-0.15}

* supply ramps from 0 V in 10 us, the reference current with it
VDD VDD 0 pwl(0 0 10u {vdd})
IB VDD IBIAS pwl(0 0 10u 5u)
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* staircase from 10 us: VDD/2, 0.15 V, VDD - 0.15 V, 0.4 V, 1.4 V, 10 us each with 10 ns edges
VIN INS 0 pwl(0 0 10u {vhalf} 20u {vhalf} 20.01u 0.15 30u 0.15 30.01u {vtop}
+ 40u {vtop} 40.01u 0.4 50u 0.4 50.01u 1.4 60u 1.4)
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN tied high by the chip's logic through 1 kOhm, so it ramps with the supply
VEN ENS VDD 0
REN ENS EN 1k

* rated load, its return ramps with the supply
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 pwl(0 0 10u {vhalf})

.control
set num_threads=1
save v(out) v(inp)
tran 5n 60u 0 10n
let err = abs(v(out) - v(inp))
meas tran e1 find err at=19.9u
meas tran e2 find err at=29.9u
meas tran e3 find err at=39.9u
meas tran e4 find err at=49.9u
meas tran e5 find err at=59.9u
let track_error_mv = 1000*max(max(max(e1, e2), max(e3, e4)), e5)
print track_error_mv
.endc
.end
