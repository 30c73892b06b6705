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
| pair | the source fold (xsource, xsource_diode, xfold_mirror, xfold_diode), then the nine pair units of 0.5 x 4 um, ordered out, source, out, source, sub, source, out, source, out, all in wells on ktail, then the refill and boost devices, also on ktail, and the fast pair; every device on ktail, out_shifted, vrefk and source_fold sits in this one row, so each of those nets is a single track |
| sub mirror | four sub_mirror units with sub_diode in the middle |
| hold drive | the freeze switch and park device, the rest of the fast hold drive, the bleed with its five limiters as one stack, the boost switch, sink, diode and off device |
| timers and flags | timer bias, the hg timer's set and sink, rail sense and rail sink, the low sense with its mirror and sink |
| logic | the window, hg window and bleed gates, railed and the edge inverters |
| freeze | the freeze timer's set capacitor and sink, the three kick capacitors (5 x 5 um) with their sinks, kick_b, the kick device and the freeze gates |
| stacks (five rows) | the power-on stack of 24 sinks of 1 x 20 um in two rows, the freeze stack of 32 in three; the rows meet on trunks |
| mirror (ten rows) | 100 fingers of 1 x 20 um, ten to a row |
| MIM (two rows) | C_K as 36 units of 30 x 30 um on hold in columns of three to vss, then the power-on timer's three units, the freeze timer's two and the hg timer's one, each with its top plate on vdd |

The hold node is labelled in the top cell although it is no port, so the extracted netlist
keeps its name and a bench can set it (`.ic v(xdut.xcsa.hold)`).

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
before matching. The held mirror is therefore 100 devices in the extracted netlist, each
with its own drain junction on in. The channel is simulated with a gmin of 1e-14 S for that
reason (see the channel's sign-off configuration).

Magic also counts metal4 over a MIM's bottom plate as coupling in addition to the MIM
itself, about 0.1 fF/um2 (4.8 fF on a 100 fF unit, about 80 fF on each C_K unit). The Cf units are
drawn with their top contact over 20 % of the plate, which brings this to 1.7 fF per unit.

## Results

Sign-off run `signoff run signoff/csa.toml` on 2026-12-24: DRC clean in KLayout and
Magic, LVS matched (469 extracted devices, every finger and resistor segment its own,
16 ports), 8.9 pF of extracted wiring capacitance, cell 328 x 655 um (214,600 um2). The
planted fault mirror_row_source_to_vss is caught by LVS. The row simulates the extracted
core with csa_bias and bias as schematics and the shaper as its load:

| Corner | CSA output step (mV/fC) |
|---|---|
| tt | 10.02 |
| ss_cold | 8.70 |
| ff_hot | 11.03 |

Cf is drawn as an 87 fF unit because the drawn core adds feedback capacitance that the
schematic does not hold: about 8 fF between the input side (in, and cf_low_plate, which the
park device holds on in at high gain) and the output side (out, fb), found by removing the
extracted capacitors net by net in the channel's pulse deck at tt. The tracks are ordered so
that the input side and the output side lie at opposite ends of every band, and neighbouring
switches face each other with the same net.

The feedback pair's nodes carry sub-nA currents, so their wiring sets poles of the slow loop.
On the extracted core ktail holds about 83 fF of wiring and well capacitance, and the 4 fC
decay at high gain and 10 nA overshoots 14% at ss_cold and ff_hot, against 5% on the
schematic (`signoff sim signoff/channel.toml leakage --at hg=1`, 2026-12-24). The pair row
therefore has no dummies, and the refill and boost devices sit right beside the pair units.
