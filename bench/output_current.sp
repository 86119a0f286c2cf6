* driverail output quiescent current against common mode
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vdd/2}
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT driverail

* rated load, returned to the setpoint so that only the class-AB current flows
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}
.csparam vtop={vdd-0.15}

.control
set num_threads=1
save @m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]

* measure at mid-supply
setplot const
let iout_mid = 0
let iout = vector(31)
op
let const.iout_mid = abs(@m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let iout_mid_ua = 1e6*const.iout_mid
print iout_mid_ua

* sweep common mode from 0.15 V to VDD - 0.15 V in 30 steps
setplot const
let k = 0
while k < 31
  let vset = 0.15 + k*(vtop - 0.15)/30
  alter VIN dc = vset
  alter VMID dc = vset
  op
  let const.iout[const.k] = abs(@m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
  let const.k = const.k + 1
end

* compare with this sample's mid-supply current
setplot const
let iout_ratio_min = vecmin(iout)/iout_mid
let iout_ratio_max = vecmax(iout)/iout_mid
print iout_ratio_min iout_ratio_max
.endc
.end
