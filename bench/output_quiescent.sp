* driverail output stage current against common mode
.include ../ip/driverail_bias.spice
.include ../ip/driverail_core.spice
.param vstep={(vdd-0.3)/15}

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* Setpoint through the DAC's output resistance: 20 us at VDD/2, then 0.15 V to VDD - 0.15 V
* in 15 equal steps, 6 us each with 100 ns edges
VIN INS 0 pwl(0 {vdd/2} 20u {vdd/2} 20.1u 0.15 26u 0.15 26.1u {0.15+1*vstep}
+ 32u {0.15+1*vstep} 32.1u {0.15+2*vstep} 38u {0.15+2*vstep} 38.1u {0.15+3*vstep}
+ 44u {0.15+3*vstep} 44.1u {0.15+4*vstep} 50u {0.15+4*vstep} 50.1u {0.15+5*vstep}
+ 56u {0.15+5*vstep} 56.1u {0.15+6*vstep} 62u {0.15+6*vstep} 62.1u {0.15+7*vstep}
+ 68u {0.15+7*vstep} 68.1u {0.15+8*vstep} 74u {0.15+8*vstep} 74.1u {0.15+9*vstep}
+ 80u {0.15+9*vstep} 80.1u {0.15+10*vstep} 86u {0.15+10*vstep} 86.1u {0.15+11*vstep}
+ 92u {0.15+11*vstep} 92.1u {0.15+12*vstep} 98u {0.15+12*vstep} 98.1u {0.15+13*vstep}
+ 104u {0.15+13*vstep} 104.1u {0.15+14*vstep} 110u {0.15+14*vstep} 110.1u {0.15+15*vstep}
+ 116u {0.15+15*vstep})
RIN INS INP 2k

* bias and core feed the output stage's bias lines and branch currents
Xbias VDD 0 IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB driverail_bias
Xcore VDD 0 INP OUT NBIAS NCASC PBIAS PCASC SP SN GP GN driverail_core

* output stage on an ammeter in its own VDD
VAMM VDD VDDO 0
Xoutput VDDO 0 NBIAS PBIAS SP SN GP GN OUT RDY RDYB driverail_output

* rated load, returned to the setpoint so that only the class-AB current flows
RL OUT VMID 10k
CL OUT 0 20p
EMID VMID 0 INS 0 1

.control
set num_threads=1
save i(VAMM)
tran 20n 116u 0 20n

* average the last 2 us of each level
meas tran mid avg i(VAMM) from=15u to=20u
let level_iq = vector(16)
let k = 0
while k < 16
  let stop = 26u + 6u*k
  let start = stop - 2u
  unlet level
  meas tran level avg i(VAMM) from=$&start to=$&stop
  let level_iq[k] = level
  let k = k + 1
end

* compare with the mid-supply value, both ways
let iq_mid_ua = 1e6*mid
let iq_ratio_min = vecmin(level_iq)/mid
let iq_ratio_max = vecmax(level_iq)/mid
let iq_ratio_worst = max(iq_ratio_max, 1/iq_ratio_min)
print iq_mid_ua iq_ratio_min iq_ratio_max iq_ratio_worst
let level_iq_ua = 1e6*level_iq
print level_iq_ua
.endc
.end
