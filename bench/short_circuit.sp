* driverail output current into a short to either rail
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance, at first asking for VDD
VIN INS 0 {vdd}
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k

* short at the pin, at first to VSS
VSHORT OUT 0 0
.csparam vrail={vdd}

.control
set num_threads=1
save i(VSHORT)

* source into a short to VSS
op
let isc_source_ma = 1e3*abs(i(VSHORT))
print isc_source_ma

* sink from a short to VDD, with the setpoint at VSS
alter VIN dc = 0
alter VSHORT dc = vrail
op
let isc_sink_ma = 1e3*abs(i(VSHORT))
print isc_sink_ma
.endc
.end
