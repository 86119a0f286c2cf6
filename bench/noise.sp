* driverail input-referred noise, follower at mid-supply
.include ../ip/driverail.spice
.options sparse

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg noisy=0
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance, kept silent so only the buffer's noise is counted
VIN INS 0 dc {vdd/2} ac 1
RIN INS INP 2k noisy=0

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k noisy=0

* rated load, silent for the same reason
RL OUT VMID 10k noisy=0
CL OUT 0 20p
VMID VMID 0 {vdd/2}

.control
set num_threads=1
* start the sweep at 100 kHz, because meas does not read noise plots
noise v(out) VIN dec 10 100k 1meg
setplot noise1
let noise_nv = 1e9*inoise_spectrum[0]
let noise_freq_khz = frequency[0]/1e3
print noise_freq_khz
print noise_nv
.endc
.end
