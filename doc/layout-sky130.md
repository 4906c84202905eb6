# SKY130 layout of the ota block

The block is drawn by `layout/sky130/ota.tcl`, a Magic Tcl script that reads the sizes and the
topology through the `zantrim` package and places every device with the kit's own generators
(`sky130::sky130_fd_pr__nfet_01v8_draw`, `..._pfet_01v8_draw`, `..._cap_mim_m3_1_draw`,
`..._res_high_po_0p35_draw` and `..._res_xhigh_po_0p35_draw`). It writes `build/sky130/ota.gds`
with the top cell `ota`:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sky130/ota.tcl

The run takes about 1 s. It prints one line per row of devices and a summary, and it exits with 1
on any error, for example when a device's finger count in the sizes does not match the fingers
drawn, or when the router finds no room for a wire. Nothing is committed from the build.

## Floorplan

The devices stand in horizontal rows, each centred on one vertical axis at x = 0. The p side of the
signal path (n1p, M3, M6, M7, CC1, RZ1, RCM1, CCM1) is on the left and the n side is its mirror
image on the right. Shared devices (tail, bias, error amplifier, trim DAC and cal switch) sit on or
about the axis. Between two rows runs a routing channel. From the bottom up, the rows are the NMOS bias row
(M6, the DAC switches and inverters, the bias mirror, the cal switch, M6B), the PMOS stage row
(MET1, M7, M5, M7B, MET2), four rows of long PMOS (the replicas, the DAC units, MB3, MDR and the
inverters' PMOS), the error amplifier's pair, the guard ring with the two rows of the input pair, three
rows of the long NMOS (a third of M3, MD1, MD2 and M4 in each) and the passive row. The layout script
writes the position, width and height of every row for the present sizes into
`designs/sky130/ota.floorplan.md` (`make layout-commit`, held equal to the build by `[[rebuilt]]`).

A device that is split over several units keeps its total finger count, and LVS merges the parallel
units. The splits are worked out from the sizes, so a new sizing gives a new layout without edits.
The input pair is the one exception that needs care: its finger count must be a multiple of four,
and the sizes reader refuses any other count, as it refuses matched devices of unequal size.

The resistors use only poly, local interconnect and metal1, so we place them under the Miller
capacitors, whose plates are on metal3 and metal4. This keeps the passive row as narrow as the
transistor rows. Each resistor is cut into straight segments no longer than the capacitor side less
4.5 um (RCM in three segments, RDEG in two, RZ in one). The segments are joined in series on metal1,
and LVS adds their lengths up.

## Devices

Every transistor has 2 um fingers at the length from the sizes. The kit generator draws the fingers
with a contact on top of each gate. On top of that, we add three metal1 bars to each unit:

- a gate bar along the top, over all gate contacts,
- a drain bar just below the diffusion, reached by the drain stripes on metal1,
- a source bar below the drain bar, reached by the source stripes on local interconnect, which pass
  under the drain bar.

Under L 0.26 um the kit contacts the gates of a multi-finger device alternately on top and below,
where the drain and source bars run, and the two-finger trim switches came out with their gates
shorted to n1p and n1n. Such a device is drawn as single fingers side by side, each on its own
diffusion 0.3 um from the next, and LVS merges them. The contact pitch is read off the diffusion
rather than taken as L + 0.29 um, because the kit spaces the stripes of its shortest gates wider.

No metal2 is used inside a device, so the routing can cross every row on metal2. Where a source is on
the tap net of its row (vdd, vss or tail) it is strapped straight to the tap strip. Bars reach into
the gaps between neighbours, so that narrow single-finger devices still have room for two wires.

Each row carries one tap strip per well or substrate segment along its bottom edge (the top edge
for pair_b, which is drawn upside down). The PMOS rows
on vdd share one n-well across their channels. The input pair has its own n-well on tail with n-taps
on tail, and ME1 and ME2 each sit in their own well on et1 and et2. All NMOS are on the substrate,
which is vss. The resistors lie over bare substrate.

The MIM top plate is taken out on a metal4 tab and via3 to a metal3 pad 1.3 um above the plate, and
the bottom plate on a metal3 tab below it. Other metal3 keeps 1.3 um from the plates to meet capm.2b
and capm.11.

## Guard ring

The two rows of the input pair and their n-well sit inside a closed p-tap ring on vss. The ring is
diffusion, licon, local interconnect, mcon and metal1 all the way round, with a contact row along all
four sides. Its bottom and top strips are rows of their own and connect to the vss tracks of the
channels outside. The sides stand 1.5 um clear of the pair rows.

## Routing

Every terminal of a device is a metal1 bar on the top or the bottom edge of its row, and it faces the
channel on that side. The router works generically from the topology's nets:

- each terminal gets a vertical metal2 stub into its channel,
- each net of a channel gets one horizontal metal3 track there,
- a net found in several channels gets a vertical metal2 trunk that joins its tracks.

Stubs and trunks never share an x range inside a channel unless they are of the same net and lie
exactly on top of each other. Tracks are packed into levels from the left, and the channel is made as
high as its levels need. Tracks may run over the terminal bars of the two rows, but stay 1.3 um away
from the MIM plates.

The router keeps the mirror symmetry. A terminal whose mirror image carries the
mirrored net (n1p and n1n, inp and inn, outp and outn, zp and zn, senp and senn, et1 and et2, cmc and
cmr, cms and vcm, trim[k] and tbk) or the same net takes the mirrored stub position. Mirrored nets get
mirrored trunks, and a shared net whose stubs are symmetric (tail, for example) gets one trunk on the
axis or a mirrored pair. Mirrored tracks share a level where they do not overlap. We compared the
metal2 layer of the GDS with its mirror image in KLayout. Over the input pair, the loads and the
passives, the only unmatched metal2 is one trunk of an unmirrored net next to the axis, the vcm pin
trunk and a few short stubs in the load rows. The bias and DAC rows are not symmetric by design.

## Pins

A pin is the end of its net's trunk at the block edge, a 0.3 um by 0.3 um piece of metal2 with a label
in the top cell. In Magic each label is made a port, numbered in the topology's pin order and given
its direction and use (power for vdd, ground for vss). The GDS keeps the label text on the metal2
label layer and the pin shape on the metal2 pin layer. There is no other text in the layout. Mirrored
pins stand at mirrored x, and vdd has two pins because its trunk is a mirrored pair.

The pin positions for the present sizes are in `designs/sky130/ota.floorplan.md`. Inputs, outputs,
sense pins, vcm and vdd are on the top edge, and vss, ibias, trim[4:0] and cal on the bottom edge.

## Results

These figures come from the sign-off run of CI at f271dfa (`signoff run signoff/ota_sky130.toml` on
a clean clone), on the sizer's sizes:

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS against `designs/sky130/ota.spice` | 60 devices and 16 ports match, port order as configured |
| area (`ota.area_um2`) | 9693.9 um2 |
| wiring, R and C (pex) | 1633 fF (`ota.wiring_fF`) and 26126 wiring resistors |

On the sizes of d55f7f7 (two-finger trim switches, M6 8 and M7 32 fingers, Cc 1.34 pF),
`signoff run signoff/ota_sky130.toml` finds no DRC violation, matches 60 devices and 16 ports in
LVS, and gives an area of 9642.6 um2 and 1654 fF and 27656 resistors of wiring. The generator's
summary line is `ota: 96.61 x 99.81 um, 9643 um2`.

`signoff extract signoff/ota_sky130.toml` writes the extracted netlist to
`build/extracted/ota.spice`. The area meets the stretch row ota.area_um2 of at most 10000 um2. The
generator's summary line gives the same box (`ota: 92.57 x 104.72 um, 9694 um2`) and the track
levels of every channel. Most of the height goes to the passive row (32.7 um, set by the 30.0 um
Miller capacitors) and to the two channels under and over the bias and DAC row (10 and 8 track
levels), where the DAC bits, the inverters and the bias mirror bring many short nets together.
