# Layout

The README gives the macro's outline, its picture and its pins, and the
datasheet's section Integration gives the pins again with what the macro
needs from the chip. This page gives the floorplan, the blocks and the
wiring. Each block is drawn by a short gdstk script in `layout/`
(`driverail_bias.py`, `driverail_core.py`, `driverail_output.py`), which
share the drawing primitives of `layout/primitives.py`: the unit finger,
rows of diffusion islands with their gate and strip buses, tap strips and
rings, met3 trunks, the MIM unit and the res_high_po segment.
`layout/driverail.py` places the three blocks from their own GDS, and
`make layout-plot` draws the pictures below.

The bias block sits at the lower left and the core above it, both mirrored
so that the lanes they share with the output stage face it across one
vertical channel, and the output stage fills the right side with its Miller
plate at the right edge. GP and GN each run as one straight met4 track of
about 27 um from the core's lane to the output stage's, away from OUT. A
channel between the bias block and the core takes NCASC, PCASC, PBIAS, RDY,
SP and SN. VDD and VSS reach the output stage's straps through met4 bands
and met5 spines 13.4 um wide, for the short-circuit rows' 20 mA at
1.5 mA/um, with at least 189 via3 and 37 via4 on each path (the kit's
technology LEF figures at 90 C, scaled by the same ratio). No bias line
runs beside OUT or a VDD strap. The VSS spine covers the channel's NBIAS,
RDY, RDYB and IBIAS lines from above. Extraction of the whole cell adds
36 fF to SP, 25 fF to SN and RDY, 23 fF to NCASC, 21 fF to PCASC, 14 fF to
NBIAS and PBIAS, and 6 fF and 5 fF to GP and GN over the three blocks'
own extractions (the extracted netlists of top.toml, bias.toml, core.toml
and output.toml in the CI run named in the README's section Results, each net's
capacitors summed). The whole cell holds 5923 fF of wiring.
Matched devices sit in interdigitated or common-centroid rows, and each row
ends in shorted dummies that continue its end strip (drain, gate and source
on the end strip's net, so LVS drops them).

| Block | Outline (um) | Area (um2) | Contents |
|---|---|---|---|
| driverail_bias | 132.30 x 119.78 | 15846 | NMOS units XMN0 to XMN3 in one row of 15 um fingers, PMOS units XMP0, XMP1, XMP3 and XMPD in one row of 10 um fingers, the gate filter beside the reference, the EN filter, trigger, buffers and ready detector at the edges |
| driverail_core | 79.96 x 151.26 | 12095 | input pairs and summing stage, common-centroid rows with matched tail routes |
| driverail_output | 116.28 x 244.95 | 28483 | output pair as unit-finger rows, each translinear stack beside its output device, the class-AB control in common centroid with the floating source, the Miller MIMs on one OUT plate beside the output rows, the release and power-down devices |
| three blocks | | 56425 | sum of the rows above |
| driverail | 256.08 x 280.04 | 71713 | the macro: the three blocks, the channels between them and the supply spines |

The areas are each cell's area_um2 from `signoff run signoff/CONFIG.toml`
(bias, core, output and top) in the CI run named in the README's section Results. In
that run every cell had no violation in Magic's DRC nor in the kit's
KLayout DRC (density and antenna rules are not run), Netgen matched each to
its schematic, and signoff's lef check passed on the macro's LEF.

OUT is strapped in met4 and VDD and VSS in met3, 13.4 um wide, for the
short-circuit rows' 20 mA at 1.5 mA/um. The kit's technology LEF gives
6.8 mA/um for met3 and met4 at 90 C and nothing at 125 C, so the straps use
a lower density than the kit's. The drain and source stubs inside the output
rows (one via1 and a 0.29 um met1 stub a strip) are drawn for the quiescent
and load currents: at 10.6 mA sunk, a strip of XMON carries about 5 mA
against 0.8 mA for its stub at 2.8 mA/um. A short on OUT is meant to be a
fault that the chip clears, not a lasting load.

![driverail_bias layout](driverail_bias_layout.png)
![driverail_core layout](driverail_core_layout.png)
![driverail_output layout](driverail_output_layout.png)

The core's dummies moved from islands of their own onto the end strips of
their rows (review N6). Before and after, on commits bcb0432 and 65f8b00,
with `signoff sim signoff/core.toml core_gm` at the five corners,
`signoff run signoff/core.toml --only drc,lvs,pex` and `signoff sim
signoff/driverail.toml follower loopgain openloop --corner tt` (bias and
output then as schematics):

| Figure | Before | After |
|---|---|---|
| core_gm_min, ff_hot | 90.585 uS | 90.593 uS |
| core_gm_min at the other corners | 107.11 to 143.68 uS | 107.12 to 143.68 uS |
| area | 12095 um2 | 12095 um2 |
| wiring capacitance | 1599.4 fF | 1596.2 fF |
| DC gain at VDD/2, tt | 85.94 dB | 85.94 dB |
| unity-gain frequency at 0.3 V, tt | 2.614 MHz | 2.613 MHz |
| phase margin, tt | 65.89 deg | 65.49 deg |
| follower error, tt | 0.258 mV | 0.258 mV |

The dummies of the N and P cascode rows now add their diffusion to PD1 and
ND1, the end strips' nets, which costs 0.4 deg of phase margin at tt.
Capacitance-only extraction cannot show the diffusion-edge effect that the
move removes.
