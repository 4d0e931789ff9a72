# Asaku

Asaku is a Python sizing tool for analog blocks. Given a fixed specification it looks for the device sizes with the least drawn area, and it renders the netlist, the schematic and the layout of a design point from one file. We prove it on SKY130 with fgamp, the read-out amplifier of a charge-domain compute-in-memory column. fgamp is a 1.4 V differential amplifier with floating-gate inputs, no tail device and replica bias control, after the low-voltage, high-CMRR amplifier of Horita et al. ("A Study on Low-Voltage and High-CMRR Differential Amplifier Using Multiple-Input FG-MOSFETs").

fgamp exists as a netlist of the kit's devices and as an xschem schematic of the same circuit, each transistor with the drain and source junctions that its layout draws. signoff judges its schematic against every binding row at the nine corners with the benches under benches/, and its loop gain and VBC range are simulated at the corners that bound them. Its heart, fgquad, is drawn and signed off on its own. Beside them stand the first two steps of the sizing tool, the floating-gate coupling model and the hand equations, each held against ngspice. Under the kit's mismatch it meets the gain, bandwidth, flatness and CMRR rows and misses the two supply rows, which the next sizing takes up; the layout of the whole block and the optimiser follow. Every part of the plan that is not built yet, and every row of the specification that is not met yet, stands in signoff/pending, which CI prints on every landing.

## Getting started

On a fresh machine, from the repository's root:

    make          # installs the package and builds every netlist, schematic and layout from designs/fgamp.toml
    make check    # runs the tests, the schematic match, the project rule deck, the hand-model checks, the block's benches, the reset-state runs, the offset and mismatch runs, and sign-off
    make crosscheck   # the one-time checks of the benches (Benches below), outside check

`make` installs the package into .venv, a virtual environment of the checkout's own that sees the system's site packages, so a second checkout never changes this one. `make views` copies the built schematics, symbols and schematic picture over the committed ones after a change of the design point.

`make size`, which sizes fgamp against the specification, arrives with the optimiser.

The machine needs Python 3.11, the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic, Netgen, KLayout, ngspice, xschem and `signoff`. `signoff` is the project's sign-off tool. It runs the kit's DRC in KLayout and Magic, Magic and Netgen LVS, Magic RC extraction and the benches on the extracted netlists, and holds every figure against the locked specification. Only a last line of `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends in `SIGNOFF OPEN`. The Python packages (Jinja2, the klayout module, matplotlib for the histograms of `make mc`, and pytest) come from PyPI. Everything else is the standard library.

## fgamp

fgamp is built as a netlist of the kit's devices (asaku/templates/fgamp.spice.j2, rendered to build/spice/fgamp.spice by `make`) and as an xschem schematic and symbol of the same circuit (xschem/, see Schematic and symbol below). Its layout comes in a later step.

The input pair M1/M2 has its sources on vsp and no tail. Each output is loaded by a pfet current source (M3, M4) whose gate sits on the midpoint of RCM1/RCM2, beside a diode-connected pfet (M3d, M4d). For a differential signal the midpoint is quiet and the gain is w_in gm1 / gm3d. For a common-mode signal M3 and M4 act as diodes, and the replica loop takes the rest out. The replicas M1r/M2r share the floating gates of the pair, and their drains meet at x, which the IB source feeds with 3.0 uA. RX (about 100 kOhm) ties x to VREF and carries no current at balance. The error amplifier A compares x with VREF and drives vbc, which couples into both floating gates through Cbc. When the input common mode rises, the replica current rises, x falls, vbc falls and the gates come back down, so the pair current stays at 8 times the replica current.

While rst is high, S1 and S2 tie the gates to vbc, and the loop closes through the switches with unity coupling. The front end from vbc to x then has about 2.7 times the gain it has after release, and vbc drives both whole gates. While rstg is high, the transmission gate MCN/MCP joins CC2 to A's Miller capacitor CC, which lowers A's gain-bandwidth by about four and with it the reset crossover. While rstg is low, MCH holds CC2's plate cz2 at vh, a diode (MHD) fed from vbp at the level that cz has in reset, so no node but the gates floats and a later reset finds CC2 as the last one left it. Nothing at x changes between the phases, and A's current stays the same in both. The inverter MIN/MIP makes the pfet's gate drive from rstg.

A is a two-stage Miller amplifier. Its pfet pair (MA1 on VREF, MA2 on x) runs at about 1/210 of the loads' current density. The nfet mirror MA3/MA4 loads the pair, MA6 is the common-source second stage and MA7 its load, and CC with RZ in series sets the crossover. The ibias reference (2 uA) enters a cascoded nfet mirror of 8 um long units that RB biases (MB1 to MB8). Six of its eight units feed the VREF diode MREF, a copy of M3d at M3d's current, so VREF follows the output CM. One unit feeds MBP, the bias diode of A's tail and second-stage load. Three units feed MIBD, the reference diode of the IB source, a long pfet whose four copies (MIB) feed x with 3.0 uA. VREF sets no current but its own, so the current that an offset of A drives through RX into VREF takes only that current from the replicas.

### Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 1.4 V |
| vss | supply | ground and substrate |
| inp, inn | input | couple into FG1 and FG2 through Cin |
| outp, outn | output | drains of M2 and M1, so (outp - outn) has the sign of (inp - inn) |
| vsp | supply | common source of M1 and M2 only, tied to vss outside the block through a 0 V source that reads the pair current |
| ibias | input | 2 uA into the mirror, from the 1.4 V supply |
| rst | input | reset, active high, full swing |
| rstg | input | joins CC2 to CC while high, full swing; tied to rst in use |

Reset conditions:

- inp and inn must both sit at 0.625 V within 25 mV from the start of the supply ramp until rst has fallen. The charge left on each gate is set by its input at that moment. A reset at another level moves the point about which vbc swings by w_in / w_bc (about 1.5) times the difference and uses up A's output range, and a differential input at reset is subtracted from every later reading. Inputs that come down to 0.625 V from near the supply while rst is high lock the loop at sf -40 C, as a fast CM return does (design review K1), and a longer reset does not clear it.
- rstg is tied to rst in use. The held-reset benches hold rst at a weak-on level and rstg low, so that CC2 stays out while the switches are barely on.
- rst and rstg must be high from the start of the supply ramp until at least 2 us after both the supply and ibias are up. Counted from the end of the ramp, the reset needs up to 1.51 us by the pair current and up to 1.34 us by the gates, which must come within 1 mV of vbc. These times hold for supply ramps of 10 ns to 1 ms at the nine corners, from discharged gates and with 2 uA in ibias from the start of the ramp (doc/reset_state.md, Reset after a supply ramp). A probe run of 2026-12-26 at the nine corners, with the resistor tempco, found them to hold with ibias rising with the supply over a 100 ns ramp as well, while an ibias that came up 1 us after the ramp left the gates up to 17 mV from vbc at a release 2 us after the ramp (fs -40 C).
- A fast return of the input CM locks the loop at ss and sf -40 C: a step from 0.8 to 0.625 V in 1 ns up to 500 ns before rst rises leaves the pair near 1 uA after the reset, and a 100 mV step in 1 ns during hold leaves it 60% low for 0.5 us. No slew limit is stated yet and the case is open (design review K1, `asaku:case:cm_step_lock`).
- fgamp must be reset at least every 20 ms. After release the gates leak through S1 and S2, and the loop makes up for it by moving vbc until A's range runs out, 35.3 ms after release at ff 125 C and minutes at 27 C and below (`make hold`, doc/reset_state.md). The rows hold_pair_current and reentry hold the pair current after a 20 ms hold, and a second reset after it, at the nine corners.

### Devices

The design point is designs/fgamp.toml. The quad's devices are listed under fgquad.

| device | model | W / L (um) or size | fingers | role |
|---|---|---|---|---|
| M3, M4 | pfet_01v8_lvt | 4 / 0.5 | 1 | loads on the RCM midpoint |
| M3d, M4d | pfet_01v8_lvt | 0.8 / 0.7 | 1 | diode-connected loads |
| RCM1, RCM2 | res_xhigh_po_0p35 | 120 long | | output CM sense |
| RX | res_xhigh_po_0p35 | 13.5 long | | x to VREF, 99 kOhm at tt |
| MA1, MA2 | pfet_01v8_lvt | 2.5 / 0.5 | 8 each | A's input pair, bodies on the tail |
| MA3, MA4 | nfet_01v8_lvt | 2.8 / 2.8 | 1 each | A's mirror load |
| MA5 | pfet_01v8_lvt | 0.5 / 1 | 2 | A's tail, 0.49 uA at tt |
| MA6 | nfet_01v8_lvt | 1 / 1 | 8 | A's second stage |
| MA7 | pfet_01v8_lvt | 0.5 / 1 | 7 | its load, 1.88 uA at tt |
| CC, RZ | cap_mim_m3_1, res_xhigh_po_0p35 | 13 x 13, 13 long | | Miller compensation, about 348 fF and 96 kOhm |
| CC2 | cap_mim_m3_1 | 21 x 21 | | joins CC in reset, about 895 fF |
| MCN, MCP | nfet_01v8_lvt, pfet_01v8_lvt | 1 / 0.35 | 1 each | transmission gate of CC2 |
| MCH | nfet_01v8_lvt | 0.42 / 0.35 | 1 | holds cz2 at vh while rstg is low |
| MHB | pfet_01v8_lvt | 0.5 / 1 | 1 | vh's current, one MA7 finger, 0.27 uA at tt |
| MHD | nfet_01v8_lvt | 0.9 / 1 | 1 | vh diode, at the level of cz in reset |
| MIN | nfet_01v8_lvt | 0.42 / 0.35 | 1 | inverter of rstg |
| MIP | pfet_01v8 | 0.42 / 0.5 | 1 | inverter of rstg, standard Vt |
| MB1, MB2, MB5, MB7 | nfet_01v8_lvt | 2.5 / 8 | 8, 6, 1, 3 | mirror: reference, VREF, vbp and IB reference outputs |
| MB3, MB4, MB6, MB8 | nfet_01v8_lvt | 2.5 / 0.5 | 8, 6, 1, 3 | their cascodes |
| RB | res_xhigh_po_0p35 | 15 long | | cascode bias |
| MREF | pfet_01v8_lvt | 0.8 / 0.7 | 1 | VREF diode, 1.5 uA |
| MIBD | pfet_01v8_lvt | 3 / 6.6 | 1 | IB reference diode, 0.75 uA |
| MIB | pfet_01v8_lvt | 3 / 6.6 | 4 | IB source, 3.0 uA |
| RIB | res_xhigh_po_0p35 | 35 long | | in series with MIB's gates, 0.26 MOhm at tt |
| MBP | pfet_01v8_lvt | 0.5 / 1 | 1 | bias diode of MA5 and MA7 |

Every transistor line, in the netlists and in the schematic, carries the drain and source junctions that asaku/layout draws for one finger (asaku/layout/junctions.py). Each finger sits on its own diffusion island with 0.29 um of diffusion at each end (0.33 um on the reset switches, whose met1 strips pass the gate pad), and the perimeter counts the gate edge, as Magic extracts it. A group that has no generator yet takes the same rule at its own W and L. A transistor line without its junctions is refused by name when a netlist or deck is rendered. The junctions give the schematic the drain capacitance that extraction sees (M1's drain reads 58.6 fF at tt against 59.8 fF on the extracted quad's devices) and the junction leakage, 8.0 pA from each floating gate at 125 C (S1's drain at 0.5 V, by hand and in ngspice, tests/test_leakage.py). Before, the kit subcircuit's zero area gave neither.

These choices came from the loop, start-up and mismatch benches while the block was sized.

- MA5 and MA7 take their gate from vbp, not from VREF. The current that the replica error sends through RX moves VREF, and with MA7 on VREF that movement reached vbc directly, against the path through CC. It acted as a right-half-plane zero near 3 MHz, and the loop bench of that sizing read 37 to 48 degrees of phase margin in reset.
- IB comes from its own long pfet mirror (MIBD and MIB) and not from VREF's gate. The first design put MIB on VREF, which turned every current through RX into twice that change of IB, so the pair moved by 3N Vos / R for an offset Vos of A, and its 0.8 / 0.7 fingers gave 12.8% of IB error under mismatch by hand. MIB's VDS falls to 0.35 V at fs 125 C, where VREF is highest, and the pair current reads at most 1.77% high there. The same change took away a division of the front end by about 1 + gm_ib / G_ref, so the loop gain after release about doubled.
- CC2 in A's Miller path lowers the reset loop gain in place of the first design's RRST across RX. A resistor at x raised A's offset current by RX over its own value (2.44 uA per mV of pair current in reset, and a quarter of the mismatch samples locked up), while a capacitor in A draws nothing from x.
- RIB in series with MIB's gates slows IB's turn-on. Without it IB came on within 0.1 us, x overshot, the current through RX outgrew the current that the VREF diode's sink draws, and VREF followed x up out of A's input range. That locked 7 of 30 mismatch samples in reset at ss -40 C and 4 of 30 at sf -40 C. RIB is 35 um, half its first length, because the resized MIB and MIBD put 99 um2 of gate on vibf. With 0.52 MOhm and 277 um2 of gate (MIB at 6 / 6.6, a step of the resize) IB still crept up 4% after the 2 us reset.
- The quad, the nominal point, the ibias mirror and A were resized for the supply rows under mismatch (Mismatch below). The larger Cbc loads vbc about twice as heavily after release, which cut the loop's margin to 57 degrees at ss -40 C, so CC went from 10 x 10 to 12 x 12 um and RZ from 9.5 to 13 um. The drawn junctions then took another 5 degrees with the resistor tempco (59.4 degrees after release at ss -40 C), and CC went to 13 x 13 um. RZ had gone from 14 to 9.5 um before, because ngspice runs res_xhigh_po at its 25 C value and with the kit's tempco put back by hand the loop at ss -40 C had 47 degrees with the longer RZ and the first CC.
- CC2's plate cz2 floated while rstg was low in the first design. With the drawn junctions it drifted down by 12 to 16 mV per ms at 125 C, and the fourth review found that a reset at -40 C from a plate forced 0.16 V low locked the loop (design review H1). MCH now ties it to vh. MHD is wider than the replica's density would give, because the replicas run at VDS = VREF and the diode at VGS, and at its first width vh sat up to 27 mV above VBC at fs 125 C, which MCH put onto a2 at every release. CC2 went from 20 to 21 um, because held at vh it loads a2 after release and took T at 10 kHz there from 453 to 431 at ss -40 C, which left the loop bench's drop with rstg high at 3.0 against at least 3 (3.2 now).
- MIP is standard Vt, because the lvt pfet of the first design leaked 0.84 uA at fs 125 C while rstg is high, which put the supply in reset at 40.06 uA there.
- S1 and S2 are low Vt, so that they bring the gates back to vbc after a slow supply ramp, which takes vbc up with the supply (doc/reset_state.md, Reset after a supply ramp). Off, their gate sits below both of their terminals, and at 125 C their channel adds to the junction leakage only while vbc sits near the bottom of its range (doc/reset_state.md, Longest time between resets).
- MA6 has eight fingers, which holds A's systematic offset under 0.3 mV. An offset injected at A's input moves the pair current by 0.090 uA per mV in both phases (Mismatch below).

The transient benches start with `uic`, from every node at 0 V before the supply ramp. startup.sp and cmsweep.sp also set the inputs to their level by .ic, so that both gates start discharged with Cin charged to the input, and are not kicked up through Cin by the inputs' step at t = 0. A DC solution at t = 0 landed at ff 125 C on a state with VREF near 17 V and x below ground. It is not a state of the circuit. res_xhigh_po's voltage coefficient turns its body resistance negative past about 20 V across a short resistor, and the solver found that branch.

### Results

`make block` (asaku/block.py) runs the start-up bench (benches/startup.sp, the deck signoff runs, with supply branches and reset-state nodes added to its read-out) at the nine corners, the loop-gain bench at ss -40 C and ff 125 C in both phases, the VBC range bench, and the start-up and CM sweep after a slow supply ramp, all on the schematic netlist with the kit's models. The figures below are from `python3 -m asaku.block --loop-corners all --jobs 3 --out build/block-all` of 2026-12-26, whose runs include those of `make block`. The supply current includes the 2 uA of ibias.

Start-up: supply ramp over 100 ns with rst and rstg high, inputs at 0.625 V, release 2 us after the end of the ramp, read 3 us after release. The reset needed is the last time before release at which the pair current leaves 1% of its reset value, counted from the end of the ramp. The gates are judged too: the larger of |FG1 - vbc| and |FG2 - vbc| at the release, and the last time before release that either gate leaves 1 mV of vbc, counted the same way. `make block` fails a corner where the current or the gates settle later than 0.2 us before release, or a gate sits more than 1 mV from vbc at it. The settling time counts from the start of the ramp, so it contains the whole reset.

| corner | pair current uA | deviation from 24 uA | VBC V | supply uA | supply in reset uA | reset needed us | gates from VBC mV | gates settled us | settling us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 24.16 | 0.68% | 0.499 | 34.31 | 34.30 | 1.19 | 0.001 | 1.04 | 1.29 |
| ss_cold | 24.22 | 0.90% | 0.568 | 34.22 | 34.22 | 1.40 | 0.001 | 1.07 | 2.11 |
| ss_hot | 24.19 | 0.78% | 0.464 | 34.36 | 34.35 | 1.36 | 0.004 | 1.18 | 1.46 |
| ff_cold | 24.11 | 0.48% | 0.520 | 34.26 | 34.26 | 0.98 | 0.000 | 0.89 | 1.07 |
| ff_hot | 23.83 | 0.70% | 0.415 | 34.17 | 34.15 | 1.31 | 0.001 | 0.66 | 1.42 |
| sf_cold | 24.18 | 0.75% | 0.515 | 34.17 | 34.17 | 1.02 | 0.000 | 0.89 | 2.35 |
| sf_hot | 24.16 | 0.66% | 0.410 | 34.34 | 34.33 | 1.32 | 0.002 | 0.76 | 2.47 |
| fs_cold | 24.15 | 0.63% | 0.574 | 34.30 | 34.30 | 1.36 | 0.001 | 1.21 | 2.21 |
| fs_hot | 23.61 | 1.62% | 0.468 | 34.03 | 34.06 | 1.40 | 0.006 | 0.93 | 2.45 |

Supply current by branch at tt, read 3 us after release. The bench sums each branch's drain currents and fails when the sum misses the measured total by more than 1%.

| branch | uA |
|---|---|
| loads (the pair's current) | 24.162 |
| IB source (the replicas' current) | 2.993 |
| IB reference diode (MIBD) | 0.750 |
| A, first stage (MA5) | 0.486 |
| A, second stage (MA7) | 1.880 |
| A's bias diode (MBP) | 0.250 |
| VREF diode | 1.523 |
| rstg inverter | 0.000 |
| CC2's hold diode (MHB) | 0.269 |
| ibias reference | 2.000 |
| sum | 34.314 |
| measured | 34.314 |

Loop gain, with the loop opened at vbc between A's output and the quad by a series voltage source and a current source (Tian's method, both injections). In reset rst and rstg are at the supply. After release rst is held at the weak-on level where S1 reaches the held-reset target of smallsig (20 GOhm, 1.25 GOhm at 125 C, Benches below), and rstg is low. The level comes from a bench copy of S1 whose gate is swept down from the supply while the block stays in reset, as in smallsig. Sweeping rst itself walked onto a nonphysical branch at tt on this point (x at 5.5 V) and voided the held point.

| corner | phase | rst V | crossover MHz | phase margin | T at 10 kHz |
|---|---|---|---|---|---|
| ss_cold | reset | 1.400 | 5.27 | 79.3 deg | 372 |
| ss_cold | after release | 0.900 | 3.89 | 79.9 deg | 429 |
| ff_hot | reset | 1.400 | 1.84 | 78.0 deg | 192 |
| ff_hot | after release | 0.471 | 1.75 | 72.9 deg | 217 |
| ss_cold, resistor tempco | reset | 1.400 | 7.71 | 67.0 deg | 431 |
| ss_cold, resistor tempco | after release | 0.900 | 5.18 | 77.8 deg | 498 |
| ff_hot, resistor tempco | reset | 1.400 | 1.42 | 73.0 deg | 156 |
| ff_hot, resistor tempco | after release | 0.471 | 1.44 | 72.1 deg | 176 |

ngspice runs res_xhigh_po at its 25 C value (asaku:kit:res_xhigh_tc), so the bench runs a second time with every such resistor's length scaled by the kit's body tempco at the corner (1.16 to 1.18 at -40 C and 0.77 to 0.80 at 125 C). At all nine corners the least margins are 75.5 degrees in reset (sf_cold) and 72.9 after release (ff_hot), and with the tempco 65.9 degrees in reset (sf_cold) and 72.1 after release (ff_hot). With the low-Vt switches the margin in reset with the tempco fell at the cold corners, at ss_cold from 80.0 degrees (standard Vt, run of 2026-12-25) to 67.0. T at 10 kHz after release runs from 212 (fs_hot) to 429 (ss_cold).

The bench's crossover and phase margin are read twice, by ngspice's measure and by asaku/block.py from the bench's loop.txt, and must agree within 1% and 0.5 degree. tests/test_block.py also holds the crossover after release at tt against a hand figure, A's gm_in / (2 pi CC) times the front end from the bench's own transconductances. After release CC2 hangs from a2 to vh and puts A's second pole below the crossover, so the hand figure takes A with that pole. The test allows 25%, and it held on this change's run, where the bench read 2.78 MHz at tt against 2.45 MHz by hand. The same bench at ss -40 C with rstg high reads T at 10 kHz of 133 against 429 with rstg low (3.2 times, at least 3 required), so the port switches CC2 in. The bench's operating point is void when the pair current is more than 10% from nominal, a gate sits more than 50 mV from vbc, or S1 lies outside 0.15 to 5 times its target after release. A test starts the switch-copy sweep from a wrong state (vbc at the supply, x at 0 V) and requires a void or a point inside the window.

VBC range: a reset with the inputs at one end of the reset tolerance, then the input common mode moved over 100 ns at 2.5 us to the far end of the CM range and read at 7 us.

| corner | reset at | read at | VBC at reset | VBC at read | pair current | deviation from 24 uA |
|---|---|---|---|---|---|---|
| sf_hot | 0.60 V | 0.80 V | 0.410 V | 0.106 V | 24.22 uA | 0.90% |
| ff_hot | 0.60 V | 0.80 V | 0.415 V | 0.110 V | 23.90 uA | 0.40% |
| fs_cold | 0.65 V | 0.35 V | 0.574 V | 1.030 V | 24.09 uA | 0.37% |

tests/test_block.py holds the VBC at sf 125 C against VFG* - (w_in / w_bc)(Vcm - Vcm,reset) of the hand equations with the schematic's weights. It read 0.106 V against 0.105 V by hand on its last run (2026-12-25), and the test allows 10 mV.

After a supply ramp of 15 us, with res_xhigh_po scaled by its body tc, the start-up settles at all nine corners (doc/reset_state.md, Reset after a supply ramp), and the CM sweep after a reset at 0.65 V at fs_cold reads 0.70% with VBC at 1.030 V at input CM 0.35 V.

`make block` fails on a phase margin under 60 degrees, a range or slow-ramp sweep deviation over 5%, a start-up deviation over 5% after either ramp, a supply current over 40 uA in either phase, or a reset whose current or gates settle less than 0.2 us before release or whose gates sit more than 1 mV from vbc at it, unless the item stands in signoff/pending as asaku:block:CHECK:CORNER. None is listed. These are not sign-off figures. The locked rows are judged by signoff with the benches below.

### Benches

One deck per bench under benches/, each a plain ngspice deck that includes only the design point's bench parameters (build/spice/fgamp_point.spice, written by `make`). signoff renders them with its corner header and the cell netlist, and asaku/benches.py renders the same decks with the project's header for `make block`, the one-time checks and the tests. Every bench loads each output with 100 fF, ties vsp to vss through a 0 V source that reads the pair current, feeds ibias with 2 uA and runs at gmin 1e-15.

| deck | what it does | figures |
|---|---|---|
| smallsig.sp | held reset: a 3 us transient with rst high gives the reset state; a .dc sweep of a bench copy of the reset switch (its channel on VBC, its gate swept down from the supply) finds the rst level where the copy reaches its target (20 GOhm, or less where the gate's junction leakage would drop more than 10 mV across it); op and ac run there from nodesets taken from the sweep, with rstg low | adm_db, acm_db (outp/vcm), cmrr_db, cmrr_dm_db (to outp - outn), bw_mhz at 10 kHz; rst_v, rsw_gohm, hold_gohm (the target), pair_pct, fg1_mv, fg2_mv at the op |
| cmsweep.sp | a supply ramp of t_ramp (100 ns, 15 us for the row pair_current_slow_ramp), a reset with the inputs at vcm_reset (0.625 V, or the rows' 0.60 and 0.65 V) that ends 2 us after the ramp, the inputs moved to 0.3 V, then ramped to 0.85 V over 200 us | ipair_dev_pct over 0.35 to 0.8 V against the stated 24 uA, idd_ua (largest), ipair and VBC at 0.35 and 0.8 V |
| startup.sp | a supply ramp of t_ramp (100 ns) with rst and rstg high, release t_reset (2 us) after the end of the ramp, read 3 us after release | ipair_dev_pct, idd_ua, idd_reset_ua, vbc_v, settle_us, reset_needed_us, fg_reset_mv (the larger gate-to-vbc difference at the release), fg_settle_us |
| hold.sp | reset, release, a hold of t_hold (20 ms) with the inputs at 0.625 V, then the inputs from 0 V up to the supply at cmsweep's rate | ipair_dev_pct over 0.35 to 0.8 V, vbc_drift_mv_ms over the hold, top_left_mv and bottom_left_mv (VBC headroom at 0.35 and 0.8 V to where the pair leaves 5%) |
| reentry.sp | reset, release, a hold of t_hold (20 ms), a second reset of 2 us; with carry=1 it starts from a carried state with no first reset | reentry_dev_pct (the read 3 us after the second release against the first), idd_peak_ua, vbc_before_v, cz2_before_v |
| sine.sp | the one-time transient check: a real reset, then a 10 kHz sine on the inputs, differential or common mode | sine.dat over two whole periods, fitted by asaku/crosscheck.py |

At 125 C S1's drain leaks about 8 pA, more than the channel passes at 20 GOhm, and with a fixed 20 GOhm target the op ran away with vbc at the supply at all four hot corners. The bench therefore reads the leakage from its switch copy, whose channel carries nothing, and lowers the target to the resistance that drops 10 mV (1.25 GOhm at 125 C). The target stays at 20 GOhm where the leakage allows, because a weak-on switch in each gate turns vbc's common-mode swing into a differential input through the switches' mismatch: with a fixed 1 GOhm the stretch row cmrr_mismatch fell from 49 to 18 dB at tt. smallsig gives no figure (the run is void) when the copy lies outside 0.15 to 5 times its target, the pair current is more than 10% from nominal, or a gate sits more than 50 mV from VBC. The sweep moves only the copy's gate while the block stays in reset. Sweeping rst itself leaves the floating gates to gmin stepping at every point at the cold corners (ngspice in HSPICE mode, as signoff runs it), and at ss -40 C one such point printed an Error and voided the run. The sweep runs in steps of 1% of the supply, then in 0.05% across the crossing. cmrr_dm_db reads 279 to 319 dB with nominal devices, the simulator's floor; it becomes the figure that matters under mismatch.

Results of signoff on the schematic at the nine corners, from the run of 2026-12-26 (`signoff run signoff/fgamp.toml -v`, 187 s for the spec group beside other runs, its spec folder holds the decks and logs). Every binding row holds on the schematic, and the rows stay open in signoff/pending because the layout of fgamp is not drawn. The bandwidth row is at risk on the layout: with the extracted fgquad in place of its schematic it falls below 20 MHz at ss 125 C (fgamp:spec:bandwidth).

| corner | rst V | switch GOhm | target GOhm | gates from VBC mV | Adm dB | Acm dB | CMRR dB | CMRR to outp - outn dB | bandwidth MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.666 | 20.02 | 20.00 | -0.02 | 16.12 | -48.63 | 64.75 | 301 | 26.5 |
| ss_cold | 0.900 | 20.01 | 20.00 | -0.01 | 16.33 | -51.04 | 67.37 | 313 | 29.3 |
| ss_hot | 0.612 | 1.71 | 1.25 | -11.05 | 15.89 | -45.96 | 61.85 | 289 | 22.3 |
| ff_cold | 0.771 | 20.01 | 20.00 | -0.01 | 15.81 | -50.25 | 66.06 | 296 | 31.5 |
| ff_hot | 0.471 | 1.70 | 1.25 | -11.06 | 13.83 | -44.72 | 58.55 | 279 | 28.4 |
| sf_cold | 0.749 | 20.01 | 20.00 | -0.01 | 15.80 | -51.22 | 67.02 | 295 | 32.1 |
| sf_hot | 0.453 | 1.70 | 1.25 | -11.10 | 15.51 | -46.10 | 61.61 | 284 | 24.0 |
| fs_cold | 0.923 | 20.01 | 20.00 | -0.01 | 16.45 | -49.96 | 66.41 | 319 | 28.6 |
| fs_hot | 0.628 | 1.70 | 1.25 | -11.08 | 13.20 | -44.15 | 57.36 | 297 | 29.6 |

| corner | deviation, reset at 0.625 V | at 0.60 V | at 0.65 V | pair current at 0.35 / 0.8 V uA | VBC at 0.35 / 0.8 V | supply uA |
|---|---|---|---|---|---|---|
| tt | 0.95% | 0.98% | 0.93% | 24.14 / 24.23 | 0.917 / 0.233 | 34.48 |
| ss_cold | 1.15% | 1.17% | 1.13% | 24.20 / 24.28 | 0.985 / 0.303 | 34.39 |
| ss_hot | 1.09% | 1.12% | 1.06% | 24.18 / 24.26 | 0.882 / 0.201 | 34.52 |
| ff_cold | 0.77% | 0.80% | 0.75% | 24.08 / 24.19 | 0.939 / 0.254 | 34.44 |
| ff_hot | 0.84% | 0.81% | 0.86% | 23.80 / 23.93 | 0.834 / 0.151 | 34.36 |
| sf_cold | 1.01% | 1.04% | 0.99% | 24.16 / 24.24 | 0.933 / 0.249 | 34.35 |
| sf_hot | 1.01% | 1.09% | 0.97% | 24.14 / 24.24 | 0.828 / 0.147 | 34.51 |
| fs_cold | 0.90% | 0.93% | 0.88% | 24.12 / 24.22 | 0.992 / 0.308 | 34.47 |
| fs_hot | 1.74% | 1.71% | 1.76% | 23.58 / 23.70 | 0.887 / 0.205 | 34.21 |

After a supply ramp of 15 us and a reset at 0.65 V (pair_current_slow_ramp) every corner reads its 0.65 V column within 0.001 point.

The startup bench reads the figures of the start-up table under Results at every corner. The stretch row settling (at most 1 us) is missed with 1.07 to 2.47 us (sf_hot), counted from the start of the supply ramp. At five corners the release, 2.1 us after the start, moves the pair current by more than 1%, partly because MCH puts the difference of vh and cz onto a2 at the release (doc/reset_state.md), and at the other four the reset itself needs 0.98 to 1.36 us after the end of the ramp.

| row | limit | worst on the schematic | corner |
|---|---|---|---|
| diff_gain | at least 12 dB | 13.20 dB | fs_hot |
| cmrr | at least 55 dB | 57.36 dB | fs_hot |
| bandwidth | at least 20 MHz | 22.31 MHz | ss_hot |
| pair_current | at most 5% | 1.74% | fs_hot |
| supply_current | at most 40 uA | 34.52 uA | ss_hot |
| startup_current | at most 5% | 1.62% | fs_hot |
| supply_current_reset | at most 40 uA | 34.35 uA | ss_hot |
| pair_current_reset_cm | at most 5% | 1.76% | fs_hot, reset at 0.65 V |
| pair_current_slow_ramp | at most 5% | 1.76% | fs_hot, supply ramp of 15 us, reset at 0.65 V |
| hold_pair_current | at most 5% | 1.94% | fs_hot, after a hold of 20 ms |
| reentry | at most 5% | 0.002% | ff_cold |

The stretch row cmrr_mismatch runs smallsig over signoff's 30 mismatch samples at tt and reads 46.46 dB at mean - 3 sigma against 45 (Mismatch below).

Planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project and rebuilds. The same run caught all four entries of the design point.

| fault | what the patch does | caught by | figure |
|---|---|---|---|
| cbc_quarter | Cbc1 and Cbc2 at half their side in designs/fgamp.toml | spec:pair_current | 252% at sf_cold |
| half_m1r | M1r's finger netlisted at half width in the fgquad template | spec:pair_current | 41% at ss_cold |
| swapped_ea_inputs | MA1 on x and MA2 on VREF in the fgamp template | spec:startup_current | the fs_cold run void (the pair stays off, so settle_s finds no crossing), 100% at the other eight |
| swapped_ea_inputs | the same patch | spec:pair_current | 100% at fs_cold |

One-time checks (`make crosscheck`, asaku/crosscheck.py; the run of 2026-12-25 with the drawn junctions, before CC2 was held and before the low-Vt switches, and `--jobs 3`, run folders under its --out). The held-reset Adm and Acm against a least-squares fit of a 10 kHz sine (a constant, a drift and the sine, over two whole periods after one period of settling) after a real reset, with rstg fallen: the limits are 0.5 dB, and 3.4 degrees of phase, so that a factor of 2 or a sign error in acm fails. cmsweep with the ramp over 400 us against 200 us: the limit is 0.2% of the stated 24 uA for the currents and 0.2 point for the deviation.

| corner | Adm held / sine dB | Acm held / sine dB | Acm phase held / sine deg | deviation 200 / 400 us | pair current at 0.35 V, 200 / 400 us uA |
|---|---|---|---|---|---|
| tt | 16.120 / 16.120 | -49.081 / -49.083 | -105.93 / -106.00 | 0.946 / 0.884% | 24.140 / 24.125 |
| ss_cold | 16.334 / 16.334 | -51.502 / -51.504 | -105.58 / -105.65 | 1.144 / 1.087% | 24.196 / 24.182 |
| ff_hot | 13.830 / 13.831 | -45.173 / -45.175 | -106.34 / -107.39 | 0.844 / 0.922% | 23.797 / 23.779 |

All 21 comparisons hold, the largest differences being 0.002 dB, 1.05 degrees (Acm at ff_hot, where the held switch is at 1.7 GOhm), 0.078 point and 0.020 uA. tests/test_crosscheck.py runs the sine check at tt in CI and holds the fit on synthetic runs with a known gain, doubled and sign-flipped.

### Mismatch

The locked table names nominal devices for the CMRR row alone, so every other row must hold with mismatch as well. Six rows of the project's own in signoff/fgamp.toml run the benches over 30 fixed-seed samples at tt with the kit's mismatch models (MC_MM_SWITCH=1, seeds 1 to 30). Under mismatch the pair current is judged against the sample's own current where the ramp passes the reset CM (cmsweep's ipair_flat_pct), because the stated 24 uA is only the nominal devices' current. The witness row reads v(x) - v(vref) at the read (startup's vx_offset_mv), which is A's input offset, and requires its sigma to be at least half the hand figure, so a run with mismatch off or one draw for every sample fails.

Results of signoff on the schematic over the 30 samples, for the first design, the first attempt of the redesign (the reset path and the IB mirror changed) and the point of this file (the quad, the nominal point, the ibias mirror and A resized), each from `signoff run signoff/fgamp.toml -j 4 -v --only spec` or the whole run (the last column on 2026-12-26, with CC2 held and the low-Vt switches):

| row | limit | statistic | first design | first attempt | now |
|---|---|---|---|---|---|
| supply_current_mc | at most 40 uA | mean + 3 sigma | 59.09 uA (mean 40.37, sigma 6.24) | 50.40 uA (mean 39.43, sigma 3.66) | 38.54 uA (mean 34.63, sigma 1.30), met |
| supply_current_reset_mc | at most 40 uA | mean + 3 sigma | 158.8 uA (mean 49.6, sigma 36.4) | 50.22 uA (mean 39.26, sigma 3.65) | 38.36 uA (mean 34.45, sigma 1.30), met |
| diff_gain_mc | at least 12 dB | mean - 3 sigma | 18 of 30 samples void | 15.67 dB | 15.47 dB, met |
| bandwidth_mc | at least 20 MHz | mean - 3 sigma | 18 of 30 samples void | 28.04 MHz | 23.89 MHz, met |
| pair_current_flat_mc | at most 5% | every sample | 49.4% (seed 30) | 0.25% (seed 16) | 0.23% (sample 26), met |
| mismatch_witness | half the hand sigma | sigma | 11.54 mV (at least 6.7) | 12.05 mV (at least 6.7) | 4.82 mV (at least 2.9), met |
| cmrr_mismatch (stretch) | at least 45 dB | mean - 3 sigma | not measured | 40.11 dB | 46.46 dB, met |

The witness limit is half the hand sigma of A's offset, which fell from 13.5 to 5.81 mV with A's larger pair and mirror, so the limit went from 6.7 to 2.9 mV with it. Thirty samples give mean + 3 sigma only to about 0.43 sigma, and a change of the netlist's order draws the samples anew (design review, M6), so the point was sized to leave two such spreads above mean + 3 sigma. On the last run that needs sigma at most (40 - 34.63) / 3.87 = 1.39 uA, and signoff's 30 samples read 1.30 uA; 200 samples read 1.36 uA (`make mc` below, before CC2 was held).

Five of the first design's 30 samples locked up in reset (seeds 11, 13, 23, 29 and 30, with A's offsets of 8.5 to 16.0 mV): the offset asked for x above VREF by more than x could reach with RRST across RX, VBC and the gates fell and the pair was off. None does now, of 30 samples at tt, ss -40 C or sf -40 C (`python3 -m asaku.mc --corner ss_cold --samples 30`, and sf_cold), where the review of the first attempt found the lock-up that RIB removed (design review, B1). The supply rows read 39.38 and 39.41 uA at mean + 3 sigma at ss and sf -40 C, where they do not bind. smallsig voided samples whose held-reset pair current lay more than 10% from the stated nominal, which under mismatch is only the nominal devices' current, so the bench voids against its own reset state instead.

An offset Vos of A sets x at VREF + Vos and drives Vos / RX from x into the VREF diode. VREF sets no current but its own, so the replicas lose Vos / RX and the pair N Vos / RX, in both phases. `make offset` (asaku/offset.py) injects 1 mV of offset at MA1's gate with nominal devices at tt:

| phase | pair current uA/mV | by hand | supply current uA/mV | by hand |
|---|---|---|---|---|
| reset | -0.090 | -0.081 | -0.101 | -0.091 |
| after release | -0.090 | -0.081 | -0.101 | -0.091 |

The plan's limit is 0.15 uA per mV of pair current in each phase, held by tests/test_offset.py. In the first design the same bench read -2.44 uA per mV in reset and -0.257 after release, because IB mirrored the VREF diode with a gain of two and RRST (6.7 kOhm) stood across RX in reset.

`make mismatch` (asaku/mismatch.py) predicts each sigma by hand from the kit's Pelgrom constants (read from its model files: 5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt, each finger drawn on its own) and the gm/ID of the device tables, and holds it within 30% against 30 samples of the start-up bench at tt (the same seeds as signoff's). A's offset comes from its pfet pair and its nfet mirror referred by gm3/gm1, the replica ratio from the mean VT of the two replica fingers against the sixteen pair fingers, the IB mirror from MIB against MIBD, and the IB reference branch from MB7 against MB1. Where the tables hold no device of that size, gm/ID is read at the same inversion level (I L / W) from a characterised device of the same type. The run of 2026-12-26 (`make mismatch`, two ngspice runs at once):

| figure | sigma by hand | sigma of the samples | hand / samples |
|---|---|---|---|
| A's input offset | 5.81 mV | 4.82 mV | 1.20 |
| pair over N times replica | 4.38% | 4.73% | 0.93 |
| IB over its reference times the finger ratio | 1.84% | 1.71% | 1.08 |
| IB reference over its share of ibias | 1.47% | 1.35% | 1.09 |
| pair current after release | 1.28 uA | 1.22 uA | 1.05 |
| supply current after release | 1.34 uA | 1.30 uA | 1.03 |
| pair current at the end of reset | 1.28 uA | 1.22 uA | 1.05 |
| supply current at the end of reset | 1.34 uA | 1.30 uA | 1.03 |

The IB mirror's figure missed the 30% bar on the first attempt (3.87% by hand against 2.85%). It holds now, but its sample sigma moved between 1.41% and 1.88% over three draws of the same seeds while A's finger count changed, so it stays close to the bar.

By source, the supply current's hand sigma is 1.05 uA from the replica ratio, 0.53 uA from A's offset, 0.50 uA from the IB mirror and 0.41 uA from the IB reference branch, in both phases. On the first attempt these were 2.60, 1.22, 1.22 and 2.06 uA. The resize took each in turn:

| change | what it buys | cost |
|---|---|---|
| quad unit 2.5 / 0.35 to 3.5 / 1.0 um, Cin and Cbc to 21 and 17 um, N = 8 kept | replica ratio 9.29% to 4.38% | VFG* 16 to 28 mV lower by hand, where a unit of 5 / 0.7 um (the old W/L) lost about 50 mV, and 808 um2 more MIM |
| pair 28 to 24 uA, IB 3.5 to 3.0 uA, VREF diode 1.75 to 1.5 uA | 4.6 uA of supply | bandwidth 29.9 to 24.5 MHz at ss 125 C |
| ibias mirror L 1 to 8 um, MB7 three units | IB reference branch 6.43% to 1.47% | 0.25 uA more into MIBD |
| MIBD and MIB 3 / 6.6 um, four MIB | IB mirror 3.87% to 1.84% | MIB's VDS margin at fs 125 C, the reset slower (RIB above) |
| MA1 and MA2 eight fingers, MA3 and MA4 2.8 / 2.8 um | A's offset 13.5 to 5.81 mV | more gate on x and VREF, CC to 12 x 12 um |

A's pair at sixteen fingers read 4.68 mV of offset and 1.43 uA of supply sigma, but the loop's margin after release at ss -40 C with the resistor tempco fell to 54 degrees, and an ibias mirror at 4 um left 0.67 uA of supply sigma from the reference branch. Both were steps of the resize and are not in the point.

`make mc` (asaku/mc.py) runs the same decks over more samples, 200 by default, and writes a table of every sample (build/mc/samples.csv) and a histogram of each row's figure (build/mc/ROW.png). Like signoff, it counts a void sample against its row, and it fails when two samples print the same witness. The runs of 2026-12-25 (about 7.5 min for the first design and the first attempt, 22 min 51 s for the last column with the drawn junctions on a loaded machine, before CC2 was held and not run since, each with three ngspice runs at once) gave:

| row | statistic | first design | first attempt | now: figure | mean | sigma | worst sample |
|---|---|---|---|---|---|---|---|
| supply_current_mc | mean + 3 sigma | 54.81 uA | 50.87 uA | 38.33 uA | 34.25 uA | 1.36 uA | 37.48 uA (seed 10) |
| supply_current_reset_mc | mean + 3 sigma | 145.1 uA | 50.69 uA | 38.14 uA | 34.07 uA | 1.36 uA | 37.30 uA (seed 10) |
| diff_gain_mc | mean - 3 sigma | 108 of 200 void | 15.60 dB, 1 void | 15.50 dB | 16.11 dB | 0.20 dB | 15.62 dB (seed 105) |
| bandwidth_mc | mean - 3 sigma | 108 of 200 void | 26.74 MHz, 1 void | 23.78 MHz | 26.52 MHz | 0.91 MHz | 23.66 MHz (seed 91) |
| pair_current_flat_mc | every sample | 96.0% (seed 190) | 0.29% | 0.24% | 0.22% | 0.01% | 0.24% (seed 173) |
| mismatch_witness | sigma | 13.46 mV | 13.17 mV | 5.68 mV | -1.93 mV | 5.68 mV | |
| cmrr_mismatch (stretch) | mean - 3 sigma | 108 of 200 void | 41.38 dB, 1 void | 47.44 dB | 63.87 dB | 5.47 dB | 50.75 dB (seed 117) |

The first design locked up in 50 of 200 samples (pair current under a fifth of nominal at the end of reset), and none has since. On the first attempt one smallsig sample of 200 (seed 79) was void: its held operating point landed with the pair off and the switch copy at 0.47 MOhm, although the sweep had found the level at 0.77 V. None of 200 is void now, but one of 30 at sf -40 C (seed 28) landed the same way (pair 249 uA, copy far above 100 GOhm), and the bench's op is not made robust against it yet (asaku:case:smallsig_false_point). Over 200 samples the supply sigma is 1.36 uA, against the 1.30 uA of signoff's 30 on the last run, which is inside the spread that 30 samples give.

### Schematic and symbol

![fgamp schematic, exported by xschem](doc/fgamp_schematic.svg)

The schematics and symbols of fgquad and fgamp (xschem/fgquad.sch, fgquad.sym, fgamp.sch and fgamp.sym) are typed out from designs/fgamp.toml by asaku/views/xschem.py, which `make` runs into build/xschem. To open them, run `xschem fgamp.sch` in xschem/, whose xschemrc sources the kit's and adds the folder for fgquad.sym. The devices are the kit's own symbols from its xschem library, one instance per device entry. A transistor's fingers are the symbol's mult, and its body net is the body attribute of the kit's three-pin symbol. Each transistor carries the drawn junctions of one finger (ad, as, pd and ps, as the netlists carry them) and the kit subcircuit's own defaults for nrd, nrs, sa, sb and sd, in place of the symbol's estimates. The schematic therefore simulates as the template does. tests/test_views.py (test_schematic_simulates_as_the_template) runs fgquad from both netlists at tt with the switches on and finds the same drain current and drain capacitance of M1 (30.8 uA and 58.6 fF, within 1e-6). netgen cannot compare the junctions, because the kit's set-up deletes ad, as, pd and ps before it compares, so `make schematic` also netlists the schematic for simulation and fails on any transistor whose junctions differ from the template's. Each net is a label at the end of a short stub, grouped as in the device table above. The symbols carry their pins in the template's port order.

`make check` proves the schematic and the template to be the same circuit (`make schematic`, asaku/views/match.py). xschem netlists each schematic headless with the views' xschemrc (lvs_netlist and top_subckt set). netgen then compares that netlist with the Jinja2 one under the kit's set-up, with two changes. Sizes must be equal, where the kit allows 1%, and only fingers of equal width merge in parallel, where the kit adds the widths. A transistor line with more than one gate (nf) is refused as well, because the kit's set-up drops nf. Both netlists are wrapped in a cell that places CELL by position in the template's port order, so a symbol whose pins are swapped or reordered fails the match, which a comparison by port names alone would pass. The last run gave:

| cell | schematic | template | netgen |
|---|---|---|---|
| fgquad | build/xschem/fgquad.sch | build/spice/fgquad.spice | circuits match uniquely, 10 devices and 11 nets after parallel merging, no property errors |
| fgamp | build/xschem/fgamp.sch | build/spice/fgamp.spice | circuits match uniquely, 36 devices and 28 nets after parallel merging, no property errors |

signoff's rebuilt check holds the committed views (xschem/ and doc/fgamp_schematic.svg) equal to the ones `make` just built. tests/test_views.py holds the match on copies that must fail: one size changed by one 5 nm grid step, a finger count changed, fingers of another width at the same total width, two gates on one finger, two symbol pins swapped or reordered, MIM plates swapped, a gate, a body or a resistor body on another net, and a missing schematic, xschemrc, netlist, xschem or netgen. Note that netgen treats a transistor's source and drain, and a resistor's two ends, as interchangeable, as it does in layout LVS.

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

The design point (designs/fgamp.toml) is sized by hand from the plan's operating budget and was resized for the mismatch rows (fgamp, Mismatch). N = 8 sets the pair current at 24 uA for a replica current IB of 3.0 uA.

| device | model | size (um) | fingers |
|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 3.5 / 1.0 | 8 each |
| M1r, M2r | nfet_01v8_lvt | 3.5 / 1.0 | 1 each |
| S1, S2 | nfet_01v8_lvt | 0.42 / 0.5 | 1 each |
| Cin1, Cin2 | cap_mim_m3_1 | 21 x 21 | |
| Cbc1, Cbc2 | cap_mim_m3_1 | 17 x 17 | |

With the kit's typical MIM density this gives about 895 fF for Cin and 588 fF for Cbc, so w_in / w_bc is close to 1.5.

The hand equations read the quad, the Block I loads, RCM and RX of the same file, and two tables that stand in for the drawn error amplifier and bias.

| table | value |
|---|---|
| [ea] | behavioural A: 60 dB, 1.6 MHz gain-bandwidth, output 0.1 to 1.25 V, input pair at 1/20 of the loads' current density |
| [bias] | ibias 2 uA, VDS-matched mirror, 1.5 uA in the VREF diode |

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
| lvtn.4b | lvtn reaches at least 0.18 um beyond every gate of the cell that it overlaps, in x and in y, dummies and reset switches included; a gate that lvtn covers only in part is a finding |

Each finding names its rule and its place in the cell's um, for example

    rules: fgquad: ring: the tap ring around the quad at (0.290, 0.000; 19.790, 7.600) um is open at (-1.815, -2.170; -1.810, -2.020) um

The deck exits with 1 on a finding. It exits with 2 and decides nothing when the layout is missing or unreadable, no finger of M1 is found, no finger of the quad lies under lvtn (125/44), or one of the labels d1, d2, vsp, x and vss is missing, split over several nets or on a net with another label. The labels may be on the label or pin purpose of li, met1, met2, met3 or met4. The other ports (vbc, rst, inp, inn) are not required. The deck checks lvtn.4b because signoff's KLayout deck codes only lvtn's width, spacing, grid and angle and Magic rebuilds lvtn from its device layers (asaku:tool:lvtn_4b). It does not check the spacing of lvtn to a standard-Vt gate (lvtn.3a). The replica sources are not held to vss here, because LVS does that. Its tests draw the quad with the generator and change one thing at a time (tests/cases/rule_layouts.py). Among them are a 5 nm and a 270 nm cut in the ring, a cut closed by a 145 nm and by a 150 nm sliver, ring pieces that touch at one corner, a dummy dropped, moved, lengthened, tied to d1, left floating or without lvtn, lvtn moved by 0.29 um (exactly 0.18 um left), 0.295 um, 0.37 um and 0.8 um in x and by 5 nm in y, lvtn 0.175 um short around a switch, lvtn removed or drawn on another datatype, fingers moved just within and just past the 5 nm tolerance, two fingers traded in a row, and the quad turned, mirrored, placed below another top cell or written at another database unit.

### Results

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and Netgen | 24 devices and 9 ports match, dummies dropped |
| RC extraction | 109.2 fF of wiring, 497 resistors |
| bounding box | 44.4 x 55.7 um, 2475.1 um2 |
| project rule deck | clean: 22 fingers in 2 rows, ring closed on vss, one dummy at each row end, unit fingers, common centroid, lvtn 0.18 um around every lvt gate |
| fault open_fg_strap (strap from M1r's gate to FG1 left out) | caught by LVS, 12 nets in the layout against 11 in the schematic |
| fault no_guard_ring (ring not drawn) | caught by the rule deck, "ring: no tap ring around the quad" |

These figures are from the full `signoff run signoff/fgamp.toml` and `make rules` on the build of this design point, with lvtn drawn over the low-Vt switches, both run on 2026-12-26. The two faults are patches under tests/faults/, which signoff plants in a copy of the project. The only simulations of the cell so far are the coupling transients under Hand model.

## Hand model

Before the optimiser simulates a trial, it will screen it with two pieces of hand analysis. The coupling model gives the weights of the floating gates, and the hand equations turn them and the device tables into every figure of the specification at the nine corners. Both are held against ngspice at the points below, and `make check` runs all of it.

### Device tables

asaku/characterise.py runs ngspice at the nine corners of the locked limits file, with the same model files in the same order as sign-off, and writes three tables to asaku/data.

| table | contents | grid |
|---|---|---|
| sky130_devices.csv | VGS (VSG for the pfet), gm/ID, gds/ID, vdsat, cgg per um2, cgd and cdd per um | each MOS geometry of the design point and the ibias mirror unit (MB1), \|VDS\| of 0.3, 0.4, 0.5, 0.6, 0.7 and 1.1 V, 11 densities from 0.05 to 20 uA/um, the top falling as 1/L above L = 1 um (2.5 uA/um for the 8 um mirror unit) |
| sky130_resistors.csv | res_xhigh_po_0p35 as ohms per um plus end ohms | |
| sky130_switches.csv | off capacitance of the reset switch at the floating gate, schematic and drawn diffusion | |

A lookup interpolates in log density and in VDS. It refuses a point outside the grid and a geometry that was not characterised. The geometries are those of designs/fgamp.toml (nfet 3.5/1 and 2.5/8, pfet 4/0.5 and 0.8/0.7), because the kit's models are binned by width and the current per um of width does not carry over from one width to another. A first table at one width per model read M3d's current 23% low. After any change of a transistor size, `make devices` (about 6 s) rebuilds the tables, and `make devices-check`, which CI runs, re-runs every corner and fails when the tables and the design point disagree.

Note that ngspice leaves out the body temperature coefficients of res_xhigh_po, whose resistance is an expression (skywater-pdk issue 169, "ngspice does not apply tc1, tc2 to resistors with equation for r"). Every simulation here, sign-off's included, therefore has RCM and RX flat over temperature. They move only with the res corner (0.85 to 1.15 of typical), where the kit's model card adds a factor of 0.77 to 0.80 at 125 C and 1.16 to 1.18 at -40 C. The equations follow the simulator. `python3 -m asaku.equations --body-tc` applies the card's coefficients by hand and prints the budgets that silicon would see (run of 2026-12-25). The worst gain is 12.6 dB at fs_hot and the worst CMRR 55.9 dB at ff_hot, and every budget holds except the bandwidth, which reads 19.3 MHz at ss_hot. The item stays open as asaku:kit:res_xhigh_tc.

### Coupling

Each floating gate is a weighted sum of its inputs, w_i = C_i / (C0 + sum C_i) (asaku/coupling.py). Cin and Cbc come from the kit's cap_mim_m3_1 model, whose density and edge growth are read from the kit's parameter files for each cap corner. C0 holds the gate capacitance of M1 and M1r (from the device table at the pair's current density), the off switch and the extracted wiring. Wiring to the gate's own input or to vbc counts as fringe of Cin or Cbc, and wiring to a drain takes the Miller factor. The capacitance between the two gates counts once for a step of one input, twice for a differential step and not at all for a step of vbc. The wiring comes from signoff's extraction of fgquad, summed per net by `python3 -m asaku.parasitics` into asaku/data/fgquad_parasitics.csv, and CI checks that table against a fresh extraction within 1%. The table's header lists the quad sizes it was made for. The model refuses a table made for other sizes, and one that lacks a gate's capacitance to vss, to its own input, to vbc, to its own drain or to the other gate.

FG1 at tt, from `python3 -m asaku.coupling` (run of 2026-12-26):

| | schematic | extracted |
|---|---|---|
| Cin, Cbc | 894.6 fF, 588.2 fF | 897.1 fF, 590.9 fF |
| gates of M1 and M1r, switch | 159.2 fF, 0.31 fF | 159.2 fF, 0.31 fF |
| wiring to held nets | | 12.7 fF (7.6 fF to vss) |
| FG1 to FG2 | | 5.6 fF |
| w_in, w_bc | 0.545, 0.358 | 0.539, 0.356 |

Over the nine corners the extracted w_in / w_bc lies between 1.511 and 1.515. With the drains swinging by the gate-referred gain (about 12 at tt), the Miller part of M1's gate-drain capacitance adds about 87 fF to C0. The differential w_in then falls to 0.505, which costs about 0.55 dB of Adm.

The model is checked against transients of fgquad (`make coupling`, run of 2026-12-26). The bench resets the gates, releases them and steps the gate's own input by 10 mV and then vbc by 10 mV with the drains held. This is done for FG1 and FG2 on both netlists at tt, and for FG1 on the extracted netlist at ss_cold (cap high) and ff_hot (cap low), with vbc at the gate voltage of the nominal current at each corner (0.499, 0.566 and 0.418 V). On the extracted netlist a further run at tt steps the inputs differentially while the drains are driven at 10 times the difference of the gates.

| case | weight | model | transient | difference |
|---|---|---|---|---|
| schematic, FG1 | w_in | 0.54473 | 0.54456 | +0.032% |
| schematic, FG1 | w_bc | 0.35817 | 0.35788 | +0.082% |
| extracted, FG1 | w_in | 0.53853 | 0.53857 | -0.007% |
| extracted, FG1 | w_bc | 0.35593 | 0.35582 | +0.030% |
| extracted, differential, drain gain 10 | w_in | 0.51060 | 0.51099 | -0.076% |
| schematic, FG2 | w_in | 0.54473 | 0.54456 | +0.032% |
| schematic, FG2 | w_bc | 0.35817 | 0.35788 | +0.082% |
| extracted, FG2 | w_in | 0.53860 | 0.53864 | -0.007% |
| extracted, FG2 | w_bc | 0.35615 | 0.35604 | +0.031% |
| extracted, FG1, ss_cold | w_in | 0.54303 | 0.54307 | -0.008% |
| extracted, FG1, ss_cold | w_bc | 0.35945 | 0.35935 | +0.027% |
| extracted, FG1, ff_hot | w_in | 0.53281 | 0.53269 | +0.023% |
| extracted, FG1, ff_hot | w_bc | 0.35164 | 0.35138 | +0.073% |

The limit is 3%, and each weight is also held to 0.5%. The tighter bar is there for a swap of the MIM plates. The met3 bottom plates carry only about 1% of Cin to the substrate (8.0 fF for inp), so a model that puts them on the gate moves the weights by about 0.9%, which the 3% limit cannot see. A doubled C0 moves the weights by about 9%, and a model without the Miller factor reads the differential w_in 5.4% high. Both fail. A capacitor of FG2 wired to the wrong net reads zero coupling on that gate, and a wrong sign of the kit's MIM corner shift, which is zero at tt, moves the weights by 2.4 to 2.8% at the cap corners, where the 0.5% bar sees it.

The coupling ratio of the Kim et al. study ("Characterization and design guideline for neuron-MOSFET inverters", Section II.2) is reproduced exactly. Thresholds of 0.72 V and 2 V give 0.36, and the 1/2, 1/3, 1/6 split gives weights of 0.18, 0.12 and 0.06 (a test, in exact fractions). The model's V1 threshold intercept of 4.00 V is printed beside the study's measured 3.9 V and is not asserted. `python3 -m asaku.coupling` also prints the parasitic figures of Horita et al. (Section 6, Tables 2 and 3) beside ours, again without asserting them. Their floating gate carries 15.48 fF to the substrate and the bottom plate of their input capacitor 148 fF (20% of Ce). FG1 carries 7.58 fF to vss, and the met3 plate of Cin 7.96 fF (0.89%).

### Hand equations

asaku/equations.py computes these figures at each corner from the device tables and the weights.

| figure | hand equation |
|---|---|
| load split | M3 and M3d at one VSG (the RCM midpoint sits at the output CM), their currents adding to half the pair current |
| pair current | N IB (1 + IB error) (1 + gds/ID (Vout,cm - VREF)), with VREF from a copy of M3d fed with its W/L share |
| IB error (R5) | gds/ID of the mirror output times its VDS less the diode's, for a plain mirror (output at VDD - VSG) and a VDS-matched one |
| Adm | w_in,dm gm1 Rout, with Rout = 1 / (gm3d + gds3d + gds1 + gds3 + 1/RCM) |
| f3dB | 1 / (2 pi Rout C), with C = 100 fF + 30 fF of wiring + the drains and the gate of M3d |
| T at 10 kHz | A(10 kHz) w_bc gm_rep (ro_rep parallel to RX + 1/gm_ref) RX / (RX + 1/gm_ref), with gm_ref of the VREF diode |
| Acm and CMRR at 10 kHz (R6) | Acm = w_in,cm gm1 / ((gm3 + gm3d + gds1 + gds3 + gds3d) abs(1 + T)) |
| VBC range | VFG* - (w_in / w_bc)(Vcm - Vcm,reset) at Vcm of 0.35 and 0.8 V with the reset at 0.60, 0.625 and 0.65 V, against A's 0.1 to 1.25 V |
| headroom | saturation margin of M1, the loads, the replicas, the IB source and A's input pair with its tail |

Each budget is closed at the corner where the equations find it worst (`make equations` on the design point above, run of 2026-12-26).

| budget | worst corner | hand figure | limit |
|---|---|---|---|
| Adm | fs_hot | 12.7 dB | 12 dB |
| f3dB into 100 fF plus 30 fF | ss_hot | 17.6 MHz | 20 MHz |
| w_in gm1 over 2 pi Adm f3dB C at the limits | fs_hot | 1.31 | 1 |
| CMRR at 10 kHz | ff_hot | 58.0 dB | 55 dB |
| deviation of the pair current | sf_cold | 0.24% | 5% |
| headroom | fs_hot | 4 mV (A's input pair) | 0 |
| VBC above A's low end | sf_hot | 6 mV (VBC 0.106 V) | 0 |
| VBC below A's high end | fs_cold | 223 mV (VBC 1.027 V) | 0 |

The worst gain and bandwidth sit at fs 125 C and ss 125 C, where the plan's first sizing of Block I found them. The bandwidth budget fails by hand at ss 125 C, with 17.55 MHz into 100 fF plus 30 fF of wiring, and is listed in signoff/pending as asaku:budget:bw_mhz together with its reason. The output capacitance takes the drawn junctions of M1, M3 and M3d from the device tables, which moved the figure from 18.93 MHz. By hand the budget holds with at most 11 fF of wiring on each output, while fgquad's own wiring adds 26 fF to M1's drain node (85.8 fF extracted against 59.8 fF of devices at tt, tests/test_views.py). With the 8 um mirror unit a plain ibias mirror would add 0.4% to the pair current at tt and 1.6% at ff 125 C, and the design point states a VDS-matched one. Note the 4 mV of headroom of A's input pair at fs 125 C, where VREF is 1.06 V. `make equations` fails when a budget fails and is not listed in signoff/pending as asaku:budget:NAME.

### Against ngspice

asaku/testbench.py holds five benches of the kit's devices at the design point's sizes, with ideal sources where the block is not built yet.

| bench | circuit |
|---|---|
| bench_block1 | Block I with ideal gate drive, the gate found by the deck for the nominal pair current |
| bench_fgblock1 | Block I on the extracted fgquad itself: reset with vbc held at bench_block1's gate voltage and x at VREF, release, a differential step of 5 mV, read with the drains moving |
| bench_mirror | the ibias mirror, plain and VDS-matched |
| bench_pair | the pair at the gate voltage of its replica |
| bench_loop | the replica loop of the plan's feasibility prototype, with ideal coupling and the behavioural A |

`make compare` runs every bench at every corner and holds each kind of hand figure against them. Each tolerance lies well inside the margin of the budget it protects. The last run (2026-12-26, with the drawn junctions and the low-Vt switches) made 158 comparisons with no miss. On the way bench_loop's op at ss -40 C and its CM sweep at fs -40 C landed on states with vref hundreds of volts below ground, so the bench now puts 1 TOhm from every node to ground, which keeps both on the circuit's branch.

| kind | tolerance | largest difference over the nine corners |
|---|---|---|
| gain, gate-referred (bench_block1) | 0.5 dB | -0.39 dB (fs_hot) |
| gain with the floating gates and moving drains (bench_fgblock1) | 0.5 dB | -0.32 dB (fs_hot) |
| differential weight w_in,dm (bench_fgblock1) | 2% | -0.16% (fs_cold) |
| sense of (outp - outn) against (inp - inn) | same sign | positive at every corner |
| bandwidth | 8% | +5.0% (fs_hot) |
| gm of M1 | 5% | -0.3% (sf_hot) |
| Rout | 10% | -4.1% (fs_hot) |
| output CM (the pair's headroom) | 10 mV | -4.4 mV (fs_hot) |
| VREF | 10 mV | -2.1 mV (fs_hot) |
| IB error of a plain mirror | 15% or 0.3 point | +0.11 point (ff_hot, 1.59% against 1.48%) |
| pair current, at its replica's gate and with the loop closed | 1% | -0.14% (ff_hot, loop) |
| deviation of the pair current over the CM range, loop closed | 0.3 point | -0.21 point (sf_hot) |
| T at 10 kHz | 10% | -1.1% (fs_hot) |
| CMRR at 10 kHz | 1.5 dB | -0.33 dB (fs_hot) |
| VBC at input CM 0.35 and 0.8 V | 10 mV | +0.6 mV (ff_hot) |
| worst corner of gain, bandwidth, CMRR and both ends of VBC | the same corner, or a tie within 0.5 dB, 5%, 1 dB or 10 mV | the same corner by both: fs_hot, ss_hot, ff_hot, sf_hot and fs_cold |

A miss is printed and must stand in signoff/pending as asaku:compare:KIND:POINT, and a listed row that no longer misses fails too. build/compare/report.md holds the whole table of the last run.

bench_fgblock1 holds vbc without the loop, so the release leaves the gates 0.3 to 0.5 mV below vbc on the extracted quad (rst feedthrough), and the pair runs 1.1 to 1.6% below nominal. The gain barely moves with it, and the bench refuses a run more than 5% off. The same bench found that the standard-Vt reset switch settles the gates with a time constant of up to 0.39 us at fs -40 C (0.26 us at ss -40 C), so its reset lasts 3 us. In the whole block the loop drives vbc, and the reset needs up to 1.5 us (fgamp, Results).

Four known misses are kept as strict expected failures in the tests.

- The 3% coupling limit cannot see swapped MIM plates (tests/test_coupling.py). The 0.5% bar does.
- The differential step no longer tells a Miller model of one side only from the whole one (tests/test_coupling.py). On the resized quad the other side is 2.2 fF of about 1755 fF at the gate, and the one-sided model reads +0.05% against -0.08%, both inside the 0.5% bar.
- The plan's diode-ratio CMRR, ((gm3 + gm3d) / gm3d)(1 + T), reads 4.0 to 7.2 dB above bench_loop at this design point, because gds1 + gds3 + gds3d + 1/RCM is 0.7 to 1.7 times gm3d (tests/test_testbench.py). The equations use the whole conductance.
- bench_fgblock1's weight with moving drains sits 4.9993% below the schematic's held weight at tt, against the test's bar of more than 5% (tests/test_testbench.py). The schematic gate carries S1's drawn junction, and the bar passed by 4e-6 before the junctions were drawn.

## Repository

| folder | what it holds |
|---|---|
| asaku/ | the package: design point reader, netlist templates, layout generators, xschem views and their netgen match, the project rule deck, the ngspice runner, device characterisation, coupling model, hand equations, their benches and comparisons, command line |
| asaku/data/ | the device tables and the parasitic table of fgquad, each generated by the script its header names |
| designs/ | design points, one TOML file per block |
| benches/ | the bench decks, one per bench, run by signoff, `make block`, the one-time checks and later the sizer |
| xschem/ | the schematics and symbols of fgquad and fgamp, with their xschemrc, generated by asaku/views/xschem.py |
| signoff/ | fgamp.toml, the locked fgamp.limits.toml (copied unchanged) and pending |
| tests/ | pytest, with our own inputs in tests/cases, files from elsewhere in tests/fixtures and the planted faults in tests/faults |
| doc/ | design_review.rst, the review findings and the tests or runs that cover them, and the schematic picture |
| .ci/run | the landing check |

Built files go to build/ and the environment to .venv/, and neither is committed.
