* driverail follower error across the input range
.include ../ip/driverail.spice

* supply and bias reference
VDD VDD 0 {vdd}
IB VDD IBIAS 5u
RB VDD IBIAS 10meg
CB VDD IBIAS 1p

* setpoint through the DAC's output resistance
VIN INS 0 0.9
RIN INS INP 2k

XDUT VDD 0 IBIAS INP OUT OUT EN driverail

* EN held high by the chip's logic through 1 kOhm
VEN ENS VDD 0
REN ENS EN 1k
.csparam vstop={vdd-0.15}

* rated load
RL OUT VMID 10k
CL OUT 0 20p
VMID VMID 0 {vdd/2}

* Tighten reltol, because each point converges from the guesses below rather than from its
* neighbour, and at 1e-4 the last Newton step left OUT up to 50 uV off at tt.
.option reltol=1e-6

* Starting guesses for the sweep. In HSPICE compatibility mode ngspice solves every point of a
* DC sweep from scratch, and from scratch this buffer needs gmin stepping at about 2 s a point.
* The control block moves OUT's guess to the middle of each segment and carries the others over
* from the segment before. The values here are the tt operating point at VDD/2, and they serve
* the first segment alone.
.param guess_out=0.9
+ guess_nbias=0.634 guess_pbias=0.676 guess_ncasc=0.709 guess_pcasc=1.107
+ guess_rdy=1.8 guess_rdyb=0 guess_gp=1.174 guess_gn=0.623 guess_sp=0.738 guess_sn=0.587
+ guess_enfb=0 guess_eni=1.8 guess_enb=0 guess_det=1.769
+ guess_rel=1.8 guess_relb=0 guess_rdn=0.063 guess_rdnb=1.8 guess_rdp=1.730
+ guess_gdn=0.002 guess_gdnb=1.8 guess_gdp=1.799 guess_fx=0 guess_fy=1.8
+ guess_vabp=0.686 guess_vabn=1.288 guess_tp=1.186 guess_tn=0.640
.nodeset v(out)={guess_out}
+ v(xdut.nbias)={guess_nbias} v(xdut.pbias)={guess_pbias}
+ v(xdut.ncasc)={guess_ncasc} v(xdut.pcasc)={guess_pcasc}
+ v(xdut.rdy)={guess_rdy} v(xdut.rdyb)={guess_rdyb}
+ v(xdut.gp)={guess_gp} v(xdut.gn)={guess_gn} v(xdut.sp)={guess_sp} v(xdut.sn)={guess_sn}
+ v(xdut.xbias.enfb)={guess_enfb} v(xdut.xbias.eni)={guess_eni}
+ v(xdut.xbias.enb)={guess_enb} v(xdut.xbias.det)={guess_det}
+ v(xdut.xoutput.rel)={guess_rel} v(xdut.xoutput.relb)={guess_relb}
+ v(xdut.xoutput.rdn)={guess_rdn} v(xdut.xoutput.rdnb)={guess_rdnb} v(xdut.xoutput.rdp)={guess_rdp}
+ v(xdut.xoutput.gdn)={guess_gdn} v(xdut.xoutput.gdnb)={guess_gdnb} v(xdut.xoutput.gdp)={guess_gdp}
+ v(xdut.xoutput.fx)={guess_fx} v(xdut.xoutput.fy)={guess_fy}
+ v(xdut.xoutput.vabp)={guess_vabp} v(xdut.xoutput.vabn)={guess_vabn}
+ v(xdut.xoutput.tp)={guess_tp} v(xdut.xoutput.tn)={guess_tn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set top = ( nbias pbias ncasc pcasc rdy rdyb gp gn sp sn )
set bias = ( enfb eni enb det )
set output = ( rel relb rdn rdnb rdp gdn gdnb gdp fx fy vabp vabn tp tn )

* Sweep INP from 0.15 V to VDD - 0.15 V in 10 mV steps, 11 points a segment. The first
* segment has only two points, so that the guesses fit the corner before the long segments
* start, and the last one takes up a single point left over, since ngspice cannot index a
* one-point sweep.
setplot const
let points = floor((vstop - 0.15)/0.01 + 0.5) + 1
let setpoint = vector(points)
let input = vector(points)
let output = vector(points)
let first = 0
let size = 2
while first < points
  let last = first + size - 1
  if last > points - 3
    let last = points - 1
  end
  let vlow = 0.15 + first*0.01
  let vhigh = 0.15 + last*0.01
  let vmiddle = (vlow + vhigh)/2

  * move OUT's guess to the segment and rebuild the circuit with the new guesses
  alterparam guess_out = $&vmiddle
  reset
  save v(inp) v(out)
  foreach node $top
    save v(xdut.$node)
  end
  foreach node $bias
    save v(xdut.xbias.$node)
  end
  foreach node $output
    save v(xdut.xoutput.$node)
  end
  dc VIN $&vlow $&vhigh 0.01

  * stop on a segment with a missing or extra point
  let count = length(v(out))
  if count ne const.last - const.first + 1
    echo "follower: segment from $&const.vlow V has $&count points"
    quit 1
  end

  * collect the segment
  let k = 0
  while k < count
    let const.setpoint[const.first + k] = const.vlow + k*0.01
    let const.input[const.first + k] = v(inp)[k]
    let const.output[const.first + k] = v(out)[k]
    let k = k + 1
  end

  * carry the segment's last point over as the next segment's guesses
  foreach node $top
    let guess = v(xdut.$node)[count - 1]
    alterparam guess_$node = $&guess
  end
  foreach node $bias
    let guess = v(xdut.xbias.$node)[count - 1]
    alterparam guess_$node = $&guess
  end
  foreach node $output
    let guess = v(xdut.xoutput.$node)[count - 1]
    alterparam guess_$node = $&guess
  end
  destroy
  setplot const
  let first = last + 1
  let size = 11
end

* write the input and the output for the post script
setplot new
let vin = const.setpoint
let inp = const.input
let out = const.output
setscale vin
wrdata follower.txt inp out
.endc
.end
