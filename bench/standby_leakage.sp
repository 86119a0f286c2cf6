* driverail standby leakage estimate, off devices alone

* supply, with OUT held at mid-supply by the load
VDD VDD 0 {vdd}
VOUT OUT 0 {vdd/2}
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}

* output pair with VSG and VGS at zero
XMOP OUT VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMON OUT 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* class-AB control and floating source between their clamps, the whole supply across each
XMABP 0 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMFP 0 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMABN VDD 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFN VDD 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output pair with the whole supply across it, OUT forced to a rail
XMOPL LOW VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMONH HIGH 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.control
set num_threads=1
op
let mop = abs(@m.xmop.msky130_fd_pr__pfet_01v8_lvt[id])
let mon = abs(@m.xmon.msky130_fd_pr__nfet_01v8_lvt[id])
let control = abs(@m.xmabp.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xmfp.msky130_fd_pr__pfet_01v8_lvt[id])
+ + abs(@m.xmabn.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xmfn.msky130_fd_pr__nfet_01v8_lvt[id])
let mop_ua = 1e6*mop
let mon_ua = 1e6*mon
let control_ua = 1e6*control
let standby_estimate_ua = 1e6*(mop + control)
print mop_ua mon_ua control_ua standby_estimate_ua

* output leakage, each device with the whole supply across it
let low_ua = 1e6*abs(@m.xmopl.msky130_fd_pr__pfet_01v8_lvt[id])
let high_ua = 1e6*abs(@m.xmonh.msky130_fd_pr__nfet_01v8_lvt[id])
let output_estimate_ua = max(low_ua, high_ua)
print low_ua high_ua output_estimate_ua
.endc
.end
