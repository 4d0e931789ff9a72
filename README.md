# Asaku

Asaku is a Python sizing tool for analog blocks. Given a fixed specification it looks for the device sizes with the least drawn area, and it renders the netlist and the layout of a design point from one file. We prove it on SKY130 with fgamp, the read-out amplifier of a charge-domain compute-in-memory column. fgamp is a 1.4 V differential amplifier with floating-gate inputs, no tail device and replica bias control, after the low-voltage, high-CMRR amplifier of Horita et al. ("A Study on Low-Voltage and High-CMRR Differential Amplifier Using Multiple-Input FG-MOSFETs").

The first cell that exists is fgquad, the heart of fgamp. The rest of the block, the sizing tool proper and the benches follow. Every part of the plan that is not built yet, and every row of the specification that is not met yet, stands in signoff/pending, which CI prints on every landing.

## Getting started

On a fresh machine, from the repository's root:

    make          # installs the package and builds every netlist and layout from designs/fgamp.toml
    make check    # runs the tests, the project rule deck and sign-off

`make size`, which sizes fgamp against the specification, arrives with the optimiser.

The machine needs Python 3.11, the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice and `signoff`. `signoff` is the project's sign-off tool. It runs the kit's DRC in KLayout and Magic, Magic and Netgen LVS, Magic RC extraction and the benches on the extracted netlists, and holds every figure against the locked specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends in `SIGNOFF OPEN`. The Python packages (Jinja2, the klayout module and pytest) come from PyPI.

## fgquad

fgquad holds the four matched transistors of fgamp, the two floating gates they share, the coupling capacitors and the reset switches. M1 and M2 are the input pair, with their sources on vsp and no tail. M1r and M2r are replicas of one unit finger each, and share the floating gates of M1 and M2 (FG1 is the gate of M1 and M1r, FG2 of M2 and M2r). Their drains join at x, where fgamp's replica loop senses the current. Each floating gate is the top plate of its Cin (to inp or inn) and its Cbc (to vbc). S1 and S2 tie FG1 and FG2 to vbc while rst is high, which sets the charge on the gates.

| port | direction | description |
|---|---|---|
| d1 | output | drain of M1 (outn in fgamp) |
| d2 | output | drain of M2 (outp in fgamp) |
| vsp | supply | common source of M1 and M2 only, tied to vss outside the cell so that the pair current can be read |
| x | output | joined drains of M1r and M2r |
| inp, inn | input | bottom plates of Cin1 and Cin2 |
| vbc | input | bottom plates of Cbc1 and Cbc2, and the sources of S1 and S2 |
| rst | input | reset, active high, full swing |
| vss | supply | replica sources, dummies, guard ring and substrate |

Two conditions of the reset phase bind fgamp, which is not built yet.

- inp and inn must both sit at the reset common mode, 0.625 V within 25 mV, until rst has fallen. A reset at another common mode moves the point about which VBC swings by (w_in / w_bc) times the difference, which uses up the output range of the error amplifier, and a differential voltage at reset is subtracted from every later reading. The level lies above the middle of the CM range so that VBC stays within reach of the error amplifier at the hot corners. The tolerance is not measured yet. It will come from cmsweep runs with the reset at 0.60 and 0.65 V (asaku:case:reset_input_cm).
- The supply current with rst high must also stay within the 40 uA of the supply_current row. To keep the reset loop stable without more current in the error amplifier, a resistor of about RX/4 is switched across RX while rst is high, which lowers the loop gain (asaku:case:reset_supply_current).

The design point (designs/fgamp.toml) is sized by hand from the plan's operating budget. N = 8 sets the pair current at 28 uA for a replica current IB of 3.5 uA.

| device | model | size (um) | fingers |
|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 2.5 / 0.35 | 8 each |
| M1r, M2r | nfet_01v8_lvt | 2.5 / 0.35 | 1 each |
| S1, S2 | nfet_01v8 | 0.42 / 0.5 | 1 each |
| Cin1, Cin2 | cap_mim_m3_1 | 14 x 14 | |
| Cbc1, Cbc2 | cap_mim_m3_1 | 11.4 x 11.4 | |

With the kit's typical MIM density this gives about 400 fF for Cin and 267 fF for Cbc, so w_in / w_bc is close to 1.5.

### Layout

The layout is drawn by asaku/layout with klayout.db. No PCell library or kit cell is used. The quad is two rows of unit fingers, each on its own diffusion island, with the gates of row 1 pointing up and those of row 2 pointing down. Row 1 reads A B A B a B A B A and row 2 is its mirror image around b (A for M1, B for M2, a for M1r, b for M2r), so M1 and M2 share one centroid and M1r and M2r lie point-symmetric about it. One dummy finger with all terminals on vss closes each end of every row. A closed p+ tap ring on vss surrounds the rows and the switches.

Five met2 tracks run over each row (vss, d1, vsp, d2, x) and take the source and drain strips by via1. The floating-gate tracks run beside each row, and met1 columns at both sides join the two rows. FG1 and FG2 leave the ring on met3 and reach the top plates of their capacitors on met4, so the capacitors are wired to the gates in metal as in the layout of the Horita et al. study (Section 5). The capacitors sit above the ring, Cbc nearer the quad. Every port is a labelled metal pin in the top cell: met2 on the left (d1, vsp, vbc) and right (d2, x, rst) edges, met3 on the Cin bottom plates (inp, inn) and met1 on the ring (vss).

### Project rules

The kit's DRC deck says nothing about matching, so the quad has a rule deck of our own (asaku/layout/rules.py, run by `make rules` on build/gds/fgquad.gds). It extracts the nets with klayout.db and finds the fingers by the nets on their terminals. M1 has vsp and d1, M2 has vsp and d2, a replica touches x, and a dummy has its gate, source and drain on one net. M1r is the replica on M1's gate and M2r the one on M2's. A row is the set of fingers whose gates span the same height (or width, in a turned cell). The unit finger is the most common W, L and set of implant layers (nsdm, psdm, lvtn) among M1, M2 and the replicas.

| rule | holds when |
|---|---|
| ring | one tap polygon encloses every finger of the quad in its holes, is nowhere narrower than the kit's 0.15 um, lies under p+ implant and is on vss |
| dummies | each row ends in at least the design point's number of dummies (1 here) at both ends, each on vss and at the row's pitch within 5 nm |
| units | every finger, dummies included, is the unit finger, M1 and M2 have equal finger counts, and so have M1r and M2r |
| centroid | the gate-area centroids of M1 and M2 lie within 5 nm of each other in x and in y, and so do the midpoint of M1r and M2r and the centroid of the pair |

Each finding names its rule and its place in the cell's um, for example

    rules: fgquad: ring: the tap ring around the quad at (0.290, 0.000; 12.640, 5.600) um is open at (-1.815, -2.170; -1.810, -2.020) um

The deck exits with 1 on a finding. It exits with 2 and decides nothing when the layout is missing or unreadable, a port label is missing, split over several nets or shared with another, or no finger of M1 is found. The replica sources are not held to vss here, because LVS does that. Its tests draw the quad with the generator and change one thing at a time (tests/cases/rule_layouts.py). Among them are a 5 nm and a 270 nm cut in the ring, a cut closed by a 145 nm and by a 150 nm sliver, ring pieces that touch at one corner, a dummy dropped, moved, lengthened, tied to d1, left floating or without lvtn, fingers moved just within and just past the 5 nm tolerance, two fingers traded in a row, and the quad turned, mirrored, placed below another top cell or written at another database unit.

### Results

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and Netgen | 24 devices and 9 ports match, dummies dropped |
| RC extraction | 76.0 fF of wiring, 724 resistors |
| bounding box | 30.4 x 41.1 um, 1250.8 um2 |
| project rule deck | clean: 22 fingers in 2 rows, ring closed on vss, one dummy at each row end, unit fingers, common centroid |
| fault open_fg_strap (strap from M1r's gate to FG1 left out) | caught by LVS, 12 nets in the layout against 11 in the schematic |
| fault no_guard_ring (ring not drawn) | caught by the rule deck, "ring: no tap ring around the quad" |

These figures are from `signoff run signoff/fgamp.toml` and `make rules` on the build of this design point. The two faults are patches under tests/faults/, which signoff plants in a copy of the project. Nothing of the cell has been simulated yet.

## Repository

| folder | what it holds |
|---|---|
| asaku/ | the package: design point reader, netlist templates, layout generators, the project rule deck, command line |
| designs/ | design points, one TOML file per block |
| signoff/ | fgamp.toml, the locked fgamp.limits.toml (copied unchanged) and pending |
| tests/ | pytest, with our own inputs in tests/cases, files from elsewhere in tests/fixtures and the planted faults in tests/faults |
| doc/ | design_review.rst, the review findings and the tests or runs that cover them |
| .ci/run | the landing check |

Built files go to build/, which is not committed.
