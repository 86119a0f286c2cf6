* driverail bias margins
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

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(xdut.gp) v(xdut.gn)
save @m.xdut.xcore.xsumming.xmps1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsumming.xmps1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsumming.xmps2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xsumming.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xsumming.xmnb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsumming.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xsumming.xmnb2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xsumming.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xoutput.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xoutput.xmtp2.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xdut.xoutput.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xoutput.xmtn2.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xdut.xoutput.xmns.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoutput.xmps.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xoutput.xmns.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutput.xmps.msky130_fd_pr__pfet_01v8[vds]
save @m.xdut.xoutput.xmabp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xoutput.xmabn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* follower at mid-supply
op

* lower devices of the wide-swing cascodes
let mps1_margin_mv = 1000*(abs(@m.xdut.xcore.xsumming.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsumming.xmps1.msky130_fd_pr__pfet_01v8[vdsat]))
let mps2_margin_mv = 1000*(abs(@m.xdut.xcore.xsumming.xmps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xsumming.xmps2.msky130_fd_pr__pfet_01v8[vdsat]))
let mnb1_margin_mv = 1000*(abs(@m.xdut.xcore.xsumming.xmnb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsumming.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]))
let mnb2_margin_mv = 1000*(abs(@m.xdut.xcore.xsumming.xmnb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsumming.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]))
let margins = vector(4)
let margins[0] = mps1_margin_mv
let margins[1] = mps2_margin_mv
let margins[2] = mnb1_margin_mv
let margins[3] = mnb2_margin_mv
let cascode_margin_mv = vecmin(margins)
print mps1_margin_mv mps2_margin_mv mnb1_margin_mv mnb2_margin_mv cascode_margin_mv

* translinear stacks against the supply less 0.1 V
let vsg_tp = abs(@m.xdut.xoutput.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs]) + abs(@m.xdut.xoutput.xmtp2.msky130_fd_pr__pfet_01v8_lvt[vgs])
let vgs_tn = abs(@m.xdut.xoutput.xmtn1.msky130_fd_pr__nfet_01v8_lvt[vgs]) + abs(@m.xdut.xoutput.xmtn2.msky130_fd_pr__nfet_01v8_lvt[vgs])
let stack_p_margin_mv = 1000*(v(vdd) - 0.1 - vsg_tp - abs(@m.xdut.xoutput.xmns.msky130_fd_pr__nfet_01v8[vdsat]))
let stack_n_margin_mv = 1000*(v(vdd) - 0.1 - vgs_tn - abs(@m.xdut.xoutput.xmps.msky130_fd_pr__pfet_01v8[vdsat]))
print stack_p_margin_mv stack_n_margin_mv

* stack current sources, VDS over VDsat
let sink_margin = vector(2)
let sink_margin[0] = abs(@m.xdut.xoutput.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoutput.xmns.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin[1] = abs(@m.xdut.xoutput.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xoutput.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let stack_p_sink_mv = 1000*sink_margin[0]
let stack_n_source_mv = 1000*sink_margin[1]
let stack_source_margin_mv = 1000*vecmin(sink_margin)
print stack_p_sink_mv stack_n_source_mv stack_source_margin_mv

* class-AB control between the output gates
let ab_vds_mv = 1000*(v(xdut.gp) - v(xdut.gn))
let vdsat_ab = vector(2)
let vdsat_ab[0] = abs(@m.xdut.xoutput.xmabp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_ab[1] = abs(@m.xdut.xoutput.xmabn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ab_margin_mv = ab_vds_mv - 1000*vecmax(vdsat_ab)
print ab_vds_mv ab_margin_mv

* P pair with the input near VSS
alter VIN dc = 0.15
op
let pair_margin = vector(2)
let pair_margin[0] = abs(@m.xdut.xcore.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin[1] = abs(@m.xdut.xcore.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xinput.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p_pair_headroom_mv = 1000*vecmin(pair_margin)
print p_pair_headroom_mv
.endc
.end
