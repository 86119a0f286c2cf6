* driverail power-down, wake-up and standby
.include ../ip/driverail.spice
.param vset={vdd/2}

* Gear integration, because trapezoidal ringing of a few uA in the supply current would hide the standby current
.options method=gear

* supply ramps from 0 V in 10 us, with an ammeter in the buffer's own VDD
VDD VSUP 0 pwl(0 0 10u {vdd})
VAMM VSUP VDD 0

* Feed IBIAS as the chip does, from a pfet_01v8 mirror on a supply of its own. An
* ideal source into the open switch would drive the pin far above the rails.
VREF VREF 0 pwl(0 0 10u {vdd})
IREF MIRROR 0 pwl(0 0 10u 5u)
XMR1 MIRROR MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMR2 IBS MIRROR VREF VREF sky130_fd_pr__pfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
RB VREF IBS 10meg
CB VREF IBS 1p
VIBM IBS IBIAS 0

* EN from the chip's logic, 10 ns edges through 1 kOhm: low through the ramp,
* up at 15 us, down at 35 us, up again at 50 us
VEN ENS 0 pwl(0 0 15u 0 15.01u {vdd} 35u {vdd} 35.01u 0 50u 0 50.01u {vdd})
REN ENS EN 1k

* setpoint through the DAC's output resistance, ramped with the supply
VIN INS 0 pwl(0 0 10u {vset})
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* rated load, its return ramps with the supply
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 pwl(0 0 10u {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(out) v(vmid) i(vamm) i(vibm)
tran 5n 70u 0 20n

* output during the ramp with EN low, and the reference's current in standby
let drift = abs(v(out) - v(vmid))
meas tran drift_max max drift from=0 to=14.9u
meas tran ibias_standby avg i(vibm) from=42u to=49.9u
let powerup_excursion_mv = 1000*drift_max
let standby_ibias_na = 1e9*ibias_standby
print powerup_excursion_mv standby_ibias_na

* write EN, the output and the supply current for the post script
let ivdd = i(vamm)
wrdata powerdown.txt v(en) v(out) ivdd
.endc
.end
