# CSA core layout

The drawn CSA core (`.subckt csa` in spice/csa.spice) is built by one Magic Tcl script,
layout/csa.tcl, from the kit's device generators. `make layout` runs it and writes
build/layout/csa.gds; `make plot` renders doc/csa_layout.png from that GDS. The bias
leaf (csa_bias) stays a schematic.

![CSA core](csa_layout.png)

## Floorplan

Devices sit in rows. Above every row runs a band of metal2 tracks, one per net used in
that row, and every device terminal climbs to its track on a metal3 strap (metal4 for a
MIM top plate). Nets that appear in more than one band are joined by metal3 trunks on
the left edge, and every port is labelled on its lowest track. Metal3 and metal4 carry
nothing but the MIMs' own plates and straps in and around the MIM rows.

From the bottom, the amplifier comes first:

| Row | Contents |
|---|---|
| feedback and load | Cf with the four 400 fF units two on each side, their switches and park device; the output load bank with its switch and park device |
| NMOS | fold sink (30 fingers of 10 um), its degeneration resistor, NMOS cascode, load degeneration resistor, gain-select inverter NMOS |
| PMOS | input device (60 fingers of 10 um in the generator's n-tap guard ring), PMOS load, PMOS cascode in its own well on load_drain, start-up clamp, gain-select inverter PMOS |

The discharge path follows in its own region above, drawn by its own procedure so that
it can be redrawn without touching the amplifier. Its device sizes sit together in one
table (`size`) at the head of that procedure, so a retuned width, length or count is changed
in one place:

| Row | Contents |
|---|---|
| bleed | sub mirror, rail sink, the gated bleed on hold_store (bleed, bleed_gate, five limiters), the gated boost (boost_switch, boost_gate, boost_sink) |
| pair | pair_in (1 um) between pair_out and pair_sub (0.5 um each), a dummy at each end, all in wells on ktail; rail sense in its own well on out; boost diode and boost; the fast hold drive (fast_out and fast_ref in wells on fast_common, fast_switch, fast_tail, fast_diode, fast_sink, fast_off) |
| window | timer sink and diode, hg timer source and reset, the two fresh inverters, the window_b and hg_window_b gates and the hg_window inverter |
| power-on stack (four rows) | the 48 sources of 1 x 20 um, twelve to a row, joined drain to source on metal1 beside each device; the rows meet on trunks |
| zero | the zero resistor (0.35 x 4300 um) as 100 series segments of 43 um |
| mirror (nine rows) | 100 fingers of 1 um, eleven to a row, the diode in the middle of the fifth row |
| MIM (two rows) | C_K as 36 units of 30 x 30 um in columns of three to vss, the power-on timer's three units, the hg timer's unit and the 25 x 25 um zero bypass |

## Script

| Procedure | Draws |
|---|---|
| `generate` | one kit generator cell, written out and read back so that its terminals come from its own geometry |
| `mos` | a transistor with its drain and source bars, gate bar and a body stub on the guard ring |
| `stack` | a series stack of single-finger transistors on one gate, only its ends taken to tracks |
| `resistor` | a res_high_po of equal segments joined in series, ends taken out beside the end contacts |
| `mim` | a MIM column with its top and bottom plate straps |
| `row_start`, `row_end` | a row, then its band of tracks and the straps to them |
| `trunks` | the trunks between bands and the port labels |
| `amplifier`, `discharge` | the two regions |

Where a via1 lands on a generator's licon and mcon, Magic's flattened copy of the layout,
the one that is extracted, loses the contacts under it. A via1 is therefore never placed
there: the fingers of multi-finger devices have their diffusion contacts over the middle
30 % of the strip only, and single-finger devices, guard rings and resistor ends are
reached through short metal1 stubs.

## Extraction

Magic extracts res_high_po under width-named models (sky130_fd_pr__res_high_po_0p35,
_2p85), one device per segment, and every finger as its own device; netgen merges them
before matching. Parallel units are not a free choice for the weak-inversion devices: two
0.5 um halves of pair_in would carry about 2.5 times the current of the schematic's 1 um
device, because the models are binned by width, so pair_in is drawn as one device.

Magic also counts metal4 over a MIM's bottom plate as coupling in addition to the MIM
itself, about 0.1 fF/um2 (4.8 fF on a 100 fF unit, about 80 fF on each C_K unit). The Cf units are
drawn with their top contact over 20 % of the plate, which brings this to 1.7 fF per unit.

## Results

Sign-off run `signoff run signoff/csa.toml` on 2026-12-23: DRC clean in KLayout and
Magic, LVS matched (163 devices, 16 ports), 8.3 pF of extracted wiring capacitance,
cell 316 x 607 um (191,700 um2). The planted fault diode_source_to_ground is caught by LVS.
The row simulates the extracted core with csa_bias and bias as schematics and the shaper
as its load:

| Corner | CSA output step (mV/fC) |
|---|---|
| tt | 9.75 |
| ss_cold | 8.69 |
| ff_hot | 10.74 |

Cf is drawn as a 90 fF unit because the drawn core adds feedback capacitance that the
schematic does not hold: about 9 fF between the input side (in, and cf_low_plate, which the
park device holds on in at high gain) and the output side (out, fb). About 2.6 fF of it lies
inside the start-up clamp, 1.7 fF inside Cf as Magic counts it, 1.1 fF inside the Cf
switches, and 3 fF in the wiring. The tracks are ordered so that the input side and the
output side lie at opposite ends of every band, and neighbouring switches face each other
with the same net.
