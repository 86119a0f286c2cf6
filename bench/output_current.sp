* driverail output current against common mode
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 {vdd/2}
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* rated load, returned to the setpoint so that only the class-AB current flows
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}
.csparam vhalf={vdd/2}
.csparam vtop={vdd-0.15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id]

* sweep the common mode from 0.15 V to VDD - 0.15 V, MOP's current at each point
setplot const
let iout = vector(16)
let level = vector(16)
let k = 0
while k < 16
  let vset = 0.15 + k*(vtop - 0.15)/15
  alter VIN dc = vset
  alter VMID dc = vset
  op
  let const.iout[const.k] = abs(@m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
  let const.level[const.k] = const.vset
  let const.k = const.k + 1
end

* compare with the mid-supply value
alter VIN dc = vhalf
alter VMID dc = vhalf
op
let inom = abs(@m.xdut.xoutput.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let iout_mid_ua = 1e6*inom
let iout_ratio_min = vecmin(const.iout)/inom
let iout_ratio_max = vecmax(const.iout)/inom
print iout_mid_ua iout_ratio_min iout_ratio_max
print const.level const.iout

* write the sweep from a plot of its own, with the common mode as its scale
setplot new
let common_mode = const.level
let output_current = const.iout
setscale common_mode
wrdata output_current.txt output_current
.endc
.end
