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
| pair | the source fold (xsource, xsource_diode, xfold_mirror, xfold_diode), the nine pair units of 0.5 x 4 um ordered out, source, out, source, sub, source, out, source, out, each in its own well on ktail, then the sub mirror (four units with xsub_diode in the middle) and xsub_off, xpark_limit and xpark, the freeze switches, xrefill with xrefill_limit, and the hold drain pair with its tail, switch and off device |
| drain and floor | the drain pair's mirrors and xdrain, the four feed copies as one stack, xdrain_feed_diode and xdrain_feed, the floor source and replica, then xfloor between the four refill copies (all 8 x 4 um), xrefill_diode and xrefill_off |
| keeper and flags | the keeper amplifier and its diode, the held mirror (one nfet_01v8_lvt of 10 x 2 um) in the middle of its ten replicas of the same size, rail sense and sink, the low sense with its mirror and sink |
| logic | the power-on and hg window inverters, the window gate and window_b, railed, the flag inverters (low_b, high_b), the kick drivers of high and low_buf, the hold_cut gate with its inverter and the sub_cut gate; each stacked gate with a 4 x 16 um MIM beside it on each inner node, to the rail of that stack |
| freeze | the set kick MIMs (10 x 10 um on high and low_buf), set_b and the freeze timer's set device, the expired chain, the freeze gate, the re-arm kick driver, the re-arm MIM on rearm_drive, rearm_b and xrearm; the inner-node MIMs of set_b, the freeze gate and rearm_b beside them |
| kick sinks | the set_high, set_low and rearm_kick stacks, four sinks of 1 x 20 um each |
| timers | the timer bias, the hg timer's set device and its stack of 8 |
| keeper reference | the stack of ten keep_source devices and the keeper's tail, all 1 x 20 um |
| stacks (four rows) | the power-on stack of 24 sinks of 1 x 20 um and the freeze stack of 16, two rows each, joined on trunks |
| MIM (two rows) | C_K as 36 units of 30 x 30 um on hold in columns of three to vss, then one unit each for the power-on, freeze and hg timers with the top plate on vdd |

Every device on ktail, source_fold, sub_gate, hold_feed, out_shifted and vrefk sits in
the pair row, so each of those nets is one short track with no trunk. Two coupling rules
set the order of that row:

- hold_feed must not run beside ktail, source_fold or sub_gate. An earlier drawing put
  8.5 fF from hold_feed to ktail and about 4 fF to each of the other two, which made a
  false hit when a freeze ended.
- ktail carries a fraction of a nA, and its wells and wiring set a pole of the slow loop,
  so it must stay small. The pair units get no dummies, and no other device sits on ktail.

ktail therefore takes the lowest track of the band, where its straps cross no other
track, and hold_feed runs between vss and vdd (the `rank` table). The pair units are
mirrored so that neighbours face each other with ktail, and a 4 um gap is left at the
two places where an out unit's hold_feed side would face a source unit. The sub mirror
units have hold_feed on the side away from their gate strap. What is left comes
mostly from within the units. Extracted alone, an out unit holds 0.15 to 0.23 fF between
its drain and ktail, and a sub mirror unit 0.1 fF between its drain and its gate.

The hold node is labelled in the top cell although it is no port, so the extracted netlist
keeps its name and a bench can set it (`.ic v(xdut.xcsa.hold)`).

## Script

| Procedure | Draws |
|---|---|
| `generate` | one kit generator cell, written out and read back so that its terminals come from its own geometry |
| `mos` | a transistor with its drain and source bars, gate bar and a body stub on the guard ring |
| `stack` | a series stack of single-finger transistors on one gate, only its ends taken to tracks |
| `nand2`, `nor2`, `kick_driver` | two-input gates, each with a MIM on its inner node, and a kick driver (pull-up, three limiters, switch and the switch's foot hold) |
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
_2p85), one device per segment, and every finger as its own device, and netgen merges
them before matching. The held mirror is one device, and so is each of its replicas.

Magic also counts metal4 over a MIM's bottom plate as coupling in addition to the MIM
itself, about 0.1 fF/um2 (4.8 fF on a 100 fF unit, about 80 fF on each C_K unit). The Cf units are
drawn with their top contact over 20 % of the plate, which brings this to 1.7 fF per unit.

## Results

Sign-off run `signoff run signoff/csa.toml` on 2026-12-25: DRC clean in KLayout and
Magic, LVS matched (252 devices after netgen's merging, 426 in the extracted netlist, 17
ports), 8.6 pF of extracted wiring capacitance, cell 399 x 613 um (244,718 um2). The planted
fault keeper_diode_source_to_vss, which draws the keeper diode's source to vss instead
of hold, is caught by LVS. The row simulates the extracted core with csa_bias and bias as
schematics and the shaper as its load:

| Corner | CSA output step (mV/fC) |
|---|---|
| tt | 9.93 |
| ss_cold | 8.63 |
| ff_hot | 10.94 |

The step is about 1% under that of the previous drawing (10.02 mV/fC at tt). This is what
the extra coupling between in and out accounts for, 5.3 fF against 4.2 fF, since the new
discharge path has more devices on both (the floor clamp among them).

Cf is drawn as an 87 fF unit because the drawn core adds feedback capacitance that the
schematic does not hold: about 8 fF between the input side (in, and cf_low_plate, which the
park device holds on in at high gain) and the output side (out, fb), found by removing the
extracted capacitors net by net in the channel's pulse deck at tt. The tracks are ordered so
that the input side and the output side lie at opposite ends of every band, and neighbouring
switches face each other with the same net.

Coupling in the pair row, from the extracted netlist (build/signoff/csa/netlists/csa.spice):

| Capacitance | fF |
|---|---|
| hold_feed to ktail | 1.09 |
| hold_feed to source_fold | 0.76 |
| hold_feed to sub_gate | 1.35 |
| ktail to vss | 31.8 |
| ktail to vdd | 0.004 |
| ktail in all | 59.1 |

Of ktail's total, 31.8 fF is to vss (about 3 fF for each pair unit's well) and 22.6 fF is
to the pair's gates (vrefk and out_shifted), most of it within the generator cells. The
previous drawing held 83 fF on ktail, with the refill and boost devices in the pair row,
and there the 4 fC decay at high gain and 10 nA overshot 14% at ss_cold and ff_hot. On this
drawing the worst overshoot is 11.1% (ff_hot, high gain; `signoff run signoff/channel.toml`
at e42c615 (not landed; its work is in 9ae7a61), 2026-12-24).
