* driverail core transconductance against common mode
.include ../ip/driverail_bias.spice
.include ../ip/driverail_output.spice

* feed the supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* drive half the signal through the DAC's output resistance
VIN INS 0 dc {vdd/2} ac 0.5
RIN INS INP 2k

* close the loop at DC only, with INN returned to the other half
LFB OUT INN 1e9
CFB INN VREF 1
VREF VREF 0 dc {vdd/2} ac 0.5 180

* meter the core's output into the gates
Xcore VDD 0 INP INN NBIAS NCASC PBIAS PCASC SP SN GPC GNC driverail_core
VGP GPC GP 0
VGN GNC GN 0

* Hold GP and GN at AC ground so the folding nodes stay still. Left free, they swing
* with the open-loop gain, which is why bench/pairs.sp reads about a quarter lower
* where the P pair leaves saturation (near VSS at ff_hot).
CGP GP 0 1
CGN GN 0 1

* bias and output stage
Xbias VDD 0 IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB driverail_bias
Xoutput VDD 0 NBIAS PBIAS SP SN GP GN OUT RDY RDYB driverail_output

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}
.csparam vsup={vdd}

.control
set num_threads=1
save i(VGP) i(VGN) v(inp) v(inn)

* Sweep common mode from 0 V to VDD in 10 mV steps. The two end points read up to 9%
* low, because OUT stops a few mV short of the rail and the summing stage saturates.
setplot const
let count = floor(vsup/0.01 + 1e-6) + 1
let level = vector(count)
let gm = vector(count)
let k = 0
while k < count
  let vset = const.k*0.01
  alter VIN dc = const.vset
  alter VREF dc = const.vset
  ac lin 1 1k 1k
  let const.gm[const.k] = abs(i(VGP) + i(VGN))/abs(v(inp) - v(inn))
  let const.level[const.k] = const.vset
  destroy all
  let const.k = const.k + 1
end

* find the least, largest and mid-supply values
setplot const
let gm_min_us = 1e6*vecmin(gm)
let gm_max_us = 1e6*vecmax(gm)
let middle = floor(count/2)
let gm_mid_us = 1e6*gm[middle]
let gm_min_vcm = -1
let k = 0
while k < count
  if gm[k] = vecmin(gm)
    if gm_min_vcm < 0
      let gm_min_vcm = level[k]
    end
  end
  let k = k + 1
end
print gm_min_us gm_min_vcm gm_max_us gm_mid_us
.endc
.end
