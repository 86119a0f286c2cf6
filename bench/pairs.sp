* driverail input pair transconductance against common mode
.include ../ip/driverail_bias.spice
.include ../ip/driverail_input.spice
.include ../ip/driverail_summing.spice
.include ../ip/driverail_output.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* common mode, with the inputs set about it by the differential voltage SD, so
* the AC drive is purely differential
VCM CM 0 {vdd/2}
EIP INP CM SD 0 0.5
EIN INN CM SD 0 -0.5

* servo on the differential voltage keeps OUT at mid-supply, so the folding nodes
* stay biased at every common mode; gm is read as the pairs' AC drain currents over
* the AC voltage between the inputs, so the servo's AC loop does not enter it, and
* an operating point that ngspice finds by its transient fallback settles within
* that run (a DC-only servo through 1 GH and 1 F never settled there)
EFB S 0 VMID OUT 1
VAC SD S dc 0 ac 1

* blocks, with ammeters between the pairs' drains and the summing stage
Xbias VDD 0 IBIAS EN NBIAS NCASC PBIAS PCASC RDY RDYB driverail_bias
Xinput VDD 0 INP INN NBIAS PBIAS ND1 ND2 PD1 PD2 driverail_input
VN1 SND1 ND1 0
VN2 SND2 ND2 0
VP1 PD1 SPD1 0
VP2 PD2 SPD2 0
Xsumming VDD 0 NBIAS NCASC PBIAS PCASC SND1 SND2 SPD1 SPD2 SP SN GP GN driverail_summing
Xoutput VDD 0 NBIAS PBIAS SP SN GP GN OUT RDY RDYB driverail_output

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}
.csparam vsup={vdd}

.control
set num_threads=1
save i(VN1) i(VN2) i(VP1) i(VP2) v(inp) v(inn)

* sweep common mode in 10 mV steps
setplot const
let count = floor(vsup/0.01 + 1e-6) + 1
let level = vector(count)
let gm_n = vector(count)
let gm_p = vector(count)
let k = 0
while k < count
  let vset = const.k*0.01
  alter VCM dc = const.vset
  ac lin 1 1k 1k
  let vdiff = abs(v(inp) - v(inn))
  let const.gm_n[const.k] = abs(i(VN1) - i(VN2))/vdiff
  let const.gm_p[const.k] = abs(i(VP1) - i(VP2))/vdiff
  let const.level[const.k] = const.vset
  destroy all
  let const.k = const.k + 1
end

* least and largest sum, and where the least falls
setplot const
let gm_sum = gm_n + gm_p
let gm_sum_min_us = 1e6*vecmin(gm_sum)
let gm_sum_max_us = 1e6*vecmax(gm_sum)
let gm_sum_min_vcm = -1
let k = 0
while k < count
  if gm_sum[k] = vecmin(gm_sum)
    if gm_sum_min_vcm < 0
      let gm_sum_min_vcm = level[k]
    end
  end
  let k = k + 1
end
print gm_sum_min_us gm_sum_max_us gm_sum_min_vcm

* least sum over the follower's input range, 0.15 V to VDD - 0.15 V
let gm_range_min = vecmax(gm_sum)
let k = 0
while k < count
  if level[k] > 0.1495
    if level[k] < vsup - 0.1495
      if gm_sum[k] < gm_range_min
        let gm_range_min = gm_sum[k]
      end
    end
  end
  let k = k + 1
end
let gm_sum_min_range_us = 1e6*gm_range_min
print gm_sum_min_range_us

* both pairs at mid-supply
let vset = vsup/2
alter VCM dc = const.vset
ac lin 1 1k 1k
let vdiff = abs(v(inp) - v(inn))
let gm_n_mid_us = 1e6*abs(i(VN1) - i(VN2))/vdiff
let gm_p_mid_us = 1e6*abs(i(VP1) - i(VP2))/vdiff
print gm_n_mid_us gm_p_mid_us
.endc
.end
