Design review
=============

This is the review table of fgamp. It records the findings R1 to R7 of the design review of the plan, the cases C1 and C2 and the findings R8 to R11 of the second review, the mismatch findings M1 to M6 of the third, the findings B1 to B7 of the review of the changed reset path and bias, the findings P1 to P10 of the review of the resized point, the findings H1 to H5 of the fourth round, the findings K1 to K6 of the review of the held CC2, and the cases T1 of a slow supply ramp and T2 of the power-up and bandwidth statements, each with the failing case, its severity, the fix or the reason there is none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Replica loop stability and reset settling
     - At tt 27 C, with X at the drains of the replica and the IB source, the gain from VBC to X is 17 to 20 and the X pole lies at 6 to 10 MHz. A 1 uA single-stage A driving about 150 fF on VBC then crosses over at 200 to 300 MHz with about 10 degrees of phase margin. Compensation on VBC would take 5 pF at tt and 120 pF at ss -40 C. In reset VBC drives the whole gates (about 0.47 pF) and needs about 0.5 us at ss -40 C, while the first plan allowed 300 ns. A gate released 0.1 V short moves VBC by a further 0.2 V and uses up the CM range.
     - critical
     - RX (about 50 to 100 kOhm of res_xhigh_po) ties X to VREF and carries no current at balance. The front end then has a gain of 2 to 3 and a pole above 50 MHz, and a two-stage Miller-compensated A supplies the loop gain. The phase margin must be at least 60 degrees in reset and after release at ss -40 C and ff 125 C. The reset lasts until VBC has settled at ss -40 C (the plan, section Reset).
     - ``make block`` runs bench_loopgain on the schematic of fgamp with the loop opened at VBC, in reset and after release, at ss -40 C and ff 125 C. With the low-Vt switches (T1) the phase margin is 79.3 and 79.9 degrees at ss -40 C and 78.0 and 72.9 degrees at ff 125 C (reset, then after release), and the run fails on a margin under 60 degrees that is not listed. At all nine corners (``--loop-corners all``) the least margins are 75.5 degrees in reset (sf -40 C) and 72.9 after release (ff 125 C), and 65.9 degrees with the resistor tempco (sf -40 C in reset). The startup bench (benches/startup.sp, which ``make block`` renders too) prints the settled VBC and the reset each corner needed at all nine corners (0.98 to 1.40 us after a 100 ns supply ramp, against a reset that ends 2 us after it). signoff judges startup_current with it on the schematic at all nine corners, 1.62% at worst (fs_hot); the row on the extracted block waits for the layout and is held as ``fgamp:spec:startup_current``.
   * - R2 Gain and bandwidth with the resistor spread
     - RCM runs from 0.68 times its tt value at ff 125 C (low R) to 1.36 times at ss -40 C (high R). Meeting the bandwidth row into 130 fF at ss -40 C limits Rout to about 61 kOhm, which leaves about 30 kOhm at ff 125 C, where gm/ID has also fallen to about 0.8 of its tt value. The gain there is 5 to 10 dB against the diff_gain row, and meeting it would need a pair current of 44 uA, which is above the supply limit. The first plan closed the budget at ss 125 C, where the resistor is high.
     - critical
     - Each load is split into a current-source part (M3/M4, gates on the RCM midpoint) and a diode-connected part (M3d/M4d). The differential gain becomes the ratio w_in gm1 / gm3d and tracks over the corners. Current moves from the replica to the pair (N = 8, about 37 uA in all). The budget is closed at the worst corners found by simulation, which for the split load are the hot ones (the plan, section Operating budget), and every finished design point is checked at all nine corners.
     - asaku/equations.py closes the gain and bandwidth budgets at the corners where it finds them worst (``make equations``). For the resized point these are fs_hot (12.7 dB) and ss_hot (17.6 MHz into 130 fF with the drawn junctions, under the 20 MHz budget and listed as ``asaku:budget:bw_mhz``; signoff reads 22.31 MHz into 100 fF on the schematic), the hot corners that the plan's first sizing found. ``make compare`` runs bench_block1 at all nine corners and finds the same two worst corners, with the gate-referred gain within 0.39 dB and the bandwidth within 5.0% at every corner. bench_fgblock1 puts the same loads on the extracted fgquad, and its gain with the floating gates and moving drains agrees within 0.32 dB at every corner. The comparison of the worst corners and its near-tie band are tested in tests/test_compare.py, both orders included. Note that ngspice leaves out the body tc of res_xhigh_po (skywater-pdk issue 169), so the simulated RCM spreads 0.85 to 1.15 and not 0.68 to 1.36. ``python3 -m asaku.equations --body-tc`` applies the kit's tc by hand (worst gain 12.6 dB at fs_hot), and the item is held as ``asaku:kit:res_xhigh_tc``. The diff_gain and bandwidth rows at all nine corners come in the benches step and are held as ``fgamp:spec:diff_gain`` and ``fgamp:spec:bandwidth``.
   * - R3 The held-reset operating point
     - A weak-on rst level that makes the switch 11 GOhm at tt makes it 10 MOhm at ff 125 C. Each gate is then a high-pass filter at tens of kHz and Adm reads about 30 dB low. At -40 C the same level leaves the channel below the junction leakage of the switch and gmin, the gate drifts toward the leakage value and the pair is off. A cross-check at tt alone sees neither.
     - critical
     - A servo in the bench finds the weak-on level per corner by holding a bench copy of the switch at 20 GOhm, and the benches set gmin to 1e-15. Each held-reset bench prints the switch resistance it reached and gives no figure outside 3 to 100 GOhm. Measuring at 10 kHz widens the window.
     - benches/smallsig.sp prints the switch resistance it reached and its target, 20 GOhm at tt and the cold corners and 1.25 GOhm at 125 C, where the drawn junctions leak (H2) and the switch reads 1.70 to 1.71 GOhm with the gates 11 mV below VBC, and gives no figure outside 0.15 to 5 times the target; tests/test_benches.py moves the switch to just inside and just past 3 and 100 GOhm at tt. ``make crosscheck`` holds Adm and Acm, magnitude and phase, against a 10 kHz sine after a real reset at tt, ss -40 C and ff 125 C: the magnitudes agree within 0.01 dB and the phases within 0.2 degree (README, Benches). The noise bench is not written and is held as ``asaku:bench:noise``.
   * - R4 Reading the pair current
     - In the first plan M1 and M2 shared vss with the replica, A, the bias and the substrate tie. On the extracted netlist the devices are renumbered and only labelled nets can be probed, which left the benches with the supply current alone, and it carries about 10 uA of other branches. The pair_current and startup_current rows, and three of the planted faults with them, could not be measured at sign-off.
     - major
     - The common source of M1 and M2 is its own port, vsp (n+ diffusion with no substrate tap). Each bench ties vsp to vss through a 0 V source and reads the pair current there. The port is carried in the schematic, LVS and LEF.
     - fgquad already has vsp as a port of its own (step 1, issue 2, this change). It is the common source of M1 and M2 only and is separate from vss, which takes the replica sources, the dummies, the ring and the substrate. cmsweep and startup read the pair current in the 0 V source on vsp. signoff catches the planted faults half_m1r (45% at ss_cold) and cbc_quarter (281% at sf_cold) by the pair_current row on the schematic.
   * - R5 The ibias mirror
     - The pair_current row compares with the stated nominal of N times IB, and any error of IB counts against it. A plain nfet mirror has its diode at VGS (0.54 V at tt) and its outputs at VDD minus a pfet VSG (0.77 V). With 0.23 to 0.27 /V of channel-length modulation this gives +5.5% at tt and +14% or more at ff 125 C before the input CM has moved at all.
     - major
     - The mirror is cascoded or has its diode VDS matched to its outputs, with long devices, and equations.py carries the IB error at all nine corners. The nominal stays the one stated in the design point (ipair_nominal_ua), because a nominal taken from the measured replica current would let cbc_quarter pass.
     - asaku/equations.py carries the IB error of a plain and of a VDS-matched mirror at all nine corners and puts the design point's choice into the predicted pair current. ``make compare`` holds the plain mirror's error against bench_mirror at all nine corners within 15% or 0.3 point, for example at tt (4.64% by hand, 4.49% in ngspice) and ff 125 C (9.64% and 8.93%), and the VDS-matched mirror reads below 0.01% in the bench. The design point states a VDS-matched mirror, with which the hand deviation of the pair current is at most 0.45% (sf_cold). In the drawn block the mirror is cascoded (MB1 to MB8, biased by RB), and IB comes from its own long pfet mirror (MIBD and MIB) fed by the ibias mirror. The startup bench of ``make block`` reads 2.993 uA of replica current at tt and a pair current within 1.62% of 24 uA at all nine corners after release. signoff judges pair_current with cmsweep on the schematic at all nine corners against the stated 24 uA, 1.75% at worst (fs_hot); the row on the extracted block waits for the layout (``fgamp:spec:pair_current``).
   * - R6 CMRR frequency, loop gain and sweep rate
     - The locked rows take Adm and CMRR at 10 kHz, while the first plan budgeted at 1 kHz. Above the dominant pole of the loop T falls as 1/f, and at ss -40 C a CMRR of 69 dB at 1 kHz becomes about 49 dB at 10 kHz. gm3 Rout is about 3.5 at tt and 1.7 at ff 125 C rather than 5, and the cmrr row then needs 1 + T of about 330 at ff 125 C. A cmsweep ramp over 20 us also leaves about 4 mV on the gates at ss -40 C, which is 8% of the pair current.
     - major
     - Adm and CMRR are measured at 10 kHz as locked. T is budgeted at 10 kHz per corner from simulated transconductances, and the two-stage A supplies it. The cmsweep ramp takes about 200 us, and a one-time run at half the ramp rate must give the same figure within 0.2%.
     - asaku/equations.py takes T at 10 kHz from A's one-pole response and the front end from VBC to X at every corner, and CMRR with it. ``make compare`` holds T and CMRR against bench_loop (the plan's prototype loop with ideal coupling and the behavioural A) at all nine corners. T agrees within 1.2% and CMRR within 0.35 dB, and both find the worst CMRR at ff_hot (58.0 dB by hand with the extracted weights). The plan's diode-ratio shortcut for CMRR reads 4.0 to 7.2 dB high at this design point and stays a strict expected failure in tests/test_testbench.py. signoff judges the cmrr row with smallsig on the schematic at all nine corners, 57.79 dB at worst (fs_hot); the row on the extracted block waits for the layout (``fgamp:spec:cmrr``). cmsweep ramps over 200 us, and ``make crosscheck`` runs it at 400 us at tt, ss -40 C and ff 125 C: the deviation moves by at most 0.078 point and the currents at both ends by at most 0.020 uA, against 0.2% of 24 uA (README, Benches).
   * - R7 Model loading in CI and in the optimiser
     - The design review gives about 4.4 s for one load of the model section of the kit on an idle machine and about 30 s on a busy one. Sign-off makes about a hundred ngspice runs, and faults that change the design point also rebuild the layout. On a busy 2-core machine this takes most of the 60-minute CI budget, and an optimiser trial at three corners spends most of its time loading models.
     - major
     - The analyses of one corner are merged into as few runs as signoff allows, and CI uses the short bench forms. The whole CI time is measured on every landing. The optimiser screens each trial with equations.py at all nine corners before it is simulated, and evaluates several trials per model load with alterparam.
     - The CI time is written in each closing note from this change on. The benchmark of trials per model load against one load per trial, measured side by side in one run, comes in the optimiser step and is held as ``asaku:proof:model_load_benchmark``.
   * - C1 Reset input common mode
     - The CM range holds only if the gates are reset at mid range, but the ports put no condition on inp and inn while rst is high. A user who resets at 0.35 V and reads at 0.8 V stays inside the specified range, yet at ff 125 C VBC would have to reach 0.44 - 1.5 x 0.45 = -0.24 V. A stops near 0.1 V, the gates sit about 0.12 V high and the pair current rises to several times its nominal. A differential input held during reset is also subtracted from every later reading. The benches always reset with equal inputs at mid range, and no row sees the case.
     - critical
     - inp and inn must both sit at the reset common mode until rst has fallen. The second review (R9) set the level to 0.625 V within 25 mV, above the middle of the CM range, so that VBC stays within reach of A at the hot corners. The rule is in the ports and reset conditions of fgamp in the README, and signoff/fgamp.toml carries the row pair_current_reset_cm (cmsweep at vcm_reset 0.60 and 0.65 V).
     - bench_range of ``make block`` resets at 0.60 V and reads at input CM 0.8 V at sf 125 C and ff 125 C, and resets at 0.65 V and reads at 0.35 V at fs -40 C. The pair current stays within 0.99% of nominal. signoff judges pair_current_reset_cm with cmsweep reset at 0.60 and 0.65 V on the schematic at all nine corners, 1.12% at worst (sf_hot, reset at 0.60 V); the row on the extracted block waits for the layout.
   * - C2 Supply current during reset
     - In reset the coupling of VBC to the gates rises from about 0.37 to 1, and at tt the front-end gain of about 2.2 becomes about 6. With the 1.6 MHz gain-bandwidth of A the loop crosses near 10 MHz while VBC drives at least 0.8 pF. A 1 uA output stage (at most 30 uS) puts its pole near 6 MHz and leaves about 35 degrees of phase margin. Reaching 60 degrees takes about 5 uA in that stage and about 41 uA in all. The plan allows more current in A while rst is high, but idd_ua is read only in the sweep after reset, and such a design passes the supply_current row.
     - major
     - A resistor is switched across RX while rstg is high. It lowers the front-end gain in reset, and the current of A stays as it is after release. The settled supply current during reset is checked against 40 uA by the row supply_current_reset of signoff/fgamp.toml. In the first drawn block RRST was 1 um of res_xhigh_po (7 kOhm at tt) behind a two-finger transmission gate. The mismatch redesign (M3) replaced it by CC2, which joins A's Miller capacitor while rstg is high and draws nothing from x.
     - The startup bench reads the supply current settled with rst high at all nine corners, 33.71 to 34.06 uA, and signoff judges supply_current_reset with it on the schematic (34.06 uA at ss_hot); ``make block`` fails above 40 uA as well. The reset-mode phase margin is under R1 and R11. The row on the extracted block waits for the layout (``fgamp:spec:supply_current_reset``). In reset an offset injected at A's input moves the pair current by 0.090 uA per mV and the supply by 0.101 uA per mV at tt (``make offset``, 2.44 and 2.75 with RRST), and over 30 mismatch samples the supply at the end of reset reads 38.50 uA at mean + 3 sigma (158.8 uA with RRST; ``fgamp:spec:supply_current_reset_mc``, README, Mismatch).
   * - R8 RRST in the held-reset benches
     - With the gate of RRST driven from an inverter on rst, the weak-on levels of the held-reset servo (0.78 to 1.08 V) already turn the gate on. The loop gain falls by 6 to 12 dB, CMRR reads that much low, the inverter draws 3 to 14 uA of shoot-through current, and neither void condition of the bench sees it.
     - critical
     - The gate has its own full-swing port, rstg, tied to rst in use and held low by the held-reset benches.
     - fgamp has the port rstg, and its inverter (MIN/MIP) and the gate of CC2 (MCN/MCP), which took the place of RRST's, are driven from rstg only (tests/test_block.py holds the template's ports and devices). The loop bench after release holds rstg low. ``make block`` also runs the held reset at ss -40 C with rstg high, which reads T at 10 kHz of 164 against 717 with rstg low, and fails unless T falls by at least 3 times. smallsig holds rstg low, and ``make crosscheck`` holds its Adm and Acm against a sine after a real reset, in which rstg has fallen with rst, within 0.01 dB at tt, ss -40 C and ff 125 C.
   * - R9 The reset tolerance against the VBC range
     - With w_in / w_bc = 1.48 and a reset at 0.55 V, an input CM of 0.8 V needs VBC at 0.063 V at sf and ff 125 C, 37 mV below what A can reach. The gates then sit about 14 mV high and the pair current is about 26% high.
     - major
     - The reset level is 0.625 V within 25 mV, so that VBC stays between about 0.14 and 1.06 V at every corner.
     - bench_range of ``make block`` on the drawn A: VBC reaches 0.129 V at sf 125 C and 0.137 V at ff 125 C (reset at 0.60 V, CM 0.8 V), and 1.061 V at fs -40 C (reset at 0.65 V, CM 0.35 V), with the pair current within 0.99% of nominal. The run fails on a deviation over 5% that is not listed. cmsweep prints VBC at both ends of the sweep at every corner (README, Benches).
   * - R10 The servo and the operating point
     - After an alter, ngspice starts op from its default guess. A bisection over alter and op landed at ss -40 C on rst = 0.09 V with VBC at the supply and the pair off, and the 10% void then blanked smallsig and noise there on a correct design.
     - major
     - The servo sweeps rst down from the supply with .dc, reads the level where the switch reaches its target (20 GOhm, less where the junctions leak, H2), and starts the analyses there from nodesets taken from the sweep. Both voids stay.
     - bench_loopgain after release does exactly this, with the sweep started from nodesets of the start-up transient's reset state. It prints the switch resistance, pair current and gate-to-VBC difference and is void outside 0.15 to 5 times the switch's target, 10% or 50 mV. tests/test_block.py starts the sweep from a wrong state (VBC at the supply, x at 0 V) at ss -40 C and requires a point inside the window or a void. smallsig keeps both voids and the nodesets, but its sweep moves only the gate of the bench copy while the block stays in reset: with rst itself swept, the floating gates leave ngspice to gmin stepping at every point at the cold corners, and under signoff at ss -40 C one such point printed an Error and voided the run. tests/test_benches.py holds each void at its limits. The noise bench is not written (``asaku:bench:noise``).
   * - R11 The transmission gate's on-resistance
     - A minimum gate (0.42/0.35 each) has 25 to 37 kOhm at the VREF of tt and ss -40 C, as large as RRST, so the reset loop gain falls by 2.6 to 3 instead of 5 and the reset crossover is about twice what was assumed.
     - minor
     - Each device of the gate is about 2.5/0.35, and the reset-mode loop bench carries its on-resistance and capacitance on X.
     - The mismatch redesign removed RRST and its gate from x (M3). The gate of CC2 (MCN/MCP, 1/0.35 each) sits in series with CC2 in A's Miller path, and bench_loopgain in reset carries it as drawn, reading 90.3 degrees at ss -40 C and 100.7 degrees at ff 125 C.
   * - M1 Mismatch in reset
     - With the kit's mismatch at tt, A's offset asks for x above VREF by more than X can reach with RRST across RX, VBC and the gates fall and the pair is off for the whole reset. No row ran mismatch except the CMRR stretch row, so every row passed.
     - critical
     - Mismatch rows of the project's own over 30 samples at tt, and hand mismatch figures held against the samples. The reset path, A's offset and the IB chain are redesigned against them.
     - signoff/fgamp.toml carries supply_current_mc, supply_current_reset_mc, diff_gain_mc, bandwidth_mc, pair_current_flat_mc and mismatch_witness. With RRST at x five of 30 samples locked up (seeds 11, 13, 23, 29, 30) and ``make mc`` found 50 of 200. After the redesign (M2 to M4) none of the 30 does, nor any of 200 (``make mc``), and every mismatch row holds on the schematic (README, Mismatch). ``make mismatch`` holds every hand sigma within 30% of the 30 samples.
   * - M2 to M4 The supply budget under mismatch
     - At 37.9 uA nominal the supply row leaves a sigma of 0.69 uA, while the replica ratio, the IB chain, the ibias mirror and A's offset each exceed it. A conductance at x keeps the reset slope near 1 uA per mV, and a VREF diode that copies M3d cannot also be the reference that IB mirrors.
     - critical
     - The redesign for mismatch: the reset loop gain lowered away from x, RX returned into a node that does not set IB, VREF from a small copy of M3d, IB from its own long mirror, and the nominal point lowered.
     - Built in two attempts. The first returned RX into the VREF diode, which sets no other current, took IB from its own pfet mirror (MIBD and MIB) fed by the ibias mirror, and lowered the reset loop gain by CC2 inside A; supply_current_mc then read 50.40 uA. The second resized the quad to four times the gate area, the pair to 24 uA (34.0 uA of supply), the ibias mirror to 8 um units and A's pair and mirror, and supply_current_mc reads 38.69 uA at mean + 3 sigma (sigma 1.53 uA, at the guard of M6). ``make offset`` reads 0.090 uA per mV of pair current in both phases, within the plan's 0.15 (tests/test_offset.py). By hand the supply's sigma is 1.05 uA from the replica ratio, 0.53 from A's offset, 0.50 from the IB mirror and 0.41 from the IB reference branch (``make mismatch``).
   * - M5 Proof that a mismatch run had mismatch
     - A per-sample seed after the header's own seed line gives 30 copies of one draw, and with mismatch off the design passes every row.
     - major
     - The mismatch_witness row (sigma of v(x) - v(vref)), and no seed or switch lines of the project's own beyond the sample's.
     - mismatch_witness reads 4.81 mV against at least 2.9 on the schematic (half the hand 5.81 mV, P10). asaku/spice.py writes one seed and one switch line a sample, and ``make mismatch`` fails when two samples print the same witness; tests/test_mismatch.py runs two samples with mismatch off and requires the failure.
   * - M6 The estimator's spread
     - Extraction renumbers devices and draws all 30 samples anew, so mean + 3 sigma moves by about 0.43 sigma between netlist orders.
     - minor
     - The sizer sizes to a guard of two estimator spreads, and the hand sigma is held within 30% of the run.
     - The 30% comparison runs in ``make check``; the guard comes with the sizer.
   * - B1 Lock-up in reset at the cold corners under mismatch
     - At ss -40 C 7 of 30 mismatch samples and at sf -40 C 4 of 30 did not settle in reset (x 1.24 to 1.33 V, x - VREF 177 to 203 mV, pair 5.9 to 13.7 uA), and three stayed stuck after release. IB came on abruptly 0.25 to 0.35 us into reset and x overshot. Once the current through RX passed the 1.75 uA that MB4 sinks, MREF turned off and VREF followed x up, past the 0.88 V where A's tail has no headroom left.
     - critical
     - RIB in series with MIB's gates slows IB's turn-on. The reviewer's runs with 0.5 MOhm gave 0 of 30 at ss and sf -40 C, with the resistor tempco too. The resized point has 35 um (0.26 MOhm at tt) with 99 um2 of gate on vibf.
     - ``python3 -m asaku.mc --corner ss_cold --samples 30`` and ``--corner sf_cold`` print no lock-up on the resized point (README, Mismatch), and neither do signoff's 30 samples or ``make mc``'s 200 at tt. The reset needs at most 1.53 us (ss 125 C) against the 2 us reset with nominal devices (see P5).
   * - B2 The supply under mismatch
     - At tt the supply reads 39.80 +/- 4.62 uA over 30 samples, 53.7 uA at mean + 3 sigma, with 11 of 30 over 40 uA. The spread comes from the one-finger replicas (9.4%) and the two-finger 0.5 uA IB reference branch (6.8%).
     - critical
     - The quad (3.5 / 1.0 um units, four times the gate area), the nominal point (24 uA of pair current, 34.0 uA of supply), the ibias mirror (8 um long) and the IB reference branch (three units, 0.75 uA) changed together (M2), with A's pair and mirror larger.
     - supply_current_mc and supply_current_reset_mc are met on the schematic with 38.69 and 38.50 uA at mean + 3 sigma (signoff, 30 samples at tt), 38.32 and 38.15 uA over 200 (``make mc``). See P2 for the cold corners.
   * - B3 Phase margin at ss -40 C with the resistor tempco
     - ngspice runs res_xhigh_po at its 25 C value. With the kit's tc restored by hand and assumed junction areas, the loop at ss -40 C read 47 degrees nominal and 16 of 30 samples under 60 degrees, down to 25.6. A's gain flattens near 0 dB above RZ's zero, and RZ is 18% higher at -40 C than ngspice has it.
     - major
     - RZ from 14 to 9.5 um. The reviewer's runs at 9.8 um gave at least 79.5 degrees at the nine corners and 58.9 degrees at least over 30 samples at ss -40 C.
     - ``make block`` runs the loop bench a second time at ss -40 C and ff 125 C with every res_xhigh_po length scaled by the kit's body tc, and fails under 60 degrees. On the resized point (CC 12 x 12 um, RZ 13 um) it reads 83.7 and 64.4 degrees at ss -40 C and 69.2 and 72.6 at ff 125 C (reset, then after release), and these are the least of the nine corners. The samples are not run by the project's benches, and P1 found them under 60 degrees (``asaku:case:loop_margin_mismatch``).
   * - B4 The resistor tempco in ngspice
     - RX reads 114.2 kOhm at both ss corners in ngspice, where the kit's card gives 134.9 kOhm at -40 C and 87.4 kOhm at 125 C. Every -40 C stability figure is optimistic.
     - major
     - The loop bench scales the lengths by the body tc (B3). The offset slope with the tc, -0.139 uA per mV at ff 125 C by the reviewer, stays inside 0.15.
     - ``make block`` (B3); the kit's item stays as ``asaku:kit:res_xhigh_tc``.
   * - B5 CC2's floating plate and a second reset
     - While rstg is low, cz2 floats and drifts by 12 to 16 mV per ms at 125 C with assumed junction areas. After about 0.49 V of drift, raising rst and rstg again pulled VBC to 0.07 to 0.27 V and locked the loop at tt and the -40 C corners. Every operation starts with a reset, so a long hold before the next one is the case.
     - major
     - Open. Switching three of four units of A's tail off in reset, which leaves no node floating, was tried: it raised the supply in reset to 39.46 uA at fs 125 C, settled in 2.15 us and voided the loop bench's held point at ff 125 C.
     - ``asaku:case:reset_reentry``.
   * - B6 MIB's headroom
     - The plan gave MIB's least VDS as about 0.41 V. On the first attempt it was 0.366 V at fs 125 C, where VREF is highest, 0.166 V above VDSAT.
     - minor
     - The figure in the README is corrected. The resized MIB (3 / 6.6 um) has less room (P4).
     - The pair current reads 1.75% off at fs 125 C at worst (signoff, pair_current).
   * - B7 The held reset with rstg low
     - With rst high and rstg low the reset loop runs without CC2 and has 47.9 degrees at ff 125 C.
     - minor
     - None needed. The held-reset benches hold rst at the weak-on level where S1 is 20 GOhm, where the loop is the one after release (77.7 degrees at ff 125 C), and no bench holds rst high with rstg low.
     - The loop bench after release, and the transient check of smallsig within 0.01 dB (README, Benches).
   * - P1 Loop margin under mismatch at ss -40 C with the resistor tempco
     - With every res_xhigh_po length scaled by the kit's body tc, 7 of 30 samples at ss -40 C read under 60 degrees after release, the least 49.5 degrees at 14.5 MHz (seed 12), and 3 of 30 in reset, the least 55.2. Nominal devices read 64.4 and 83.7, and without the tc the least of 30 is 65.1. A 5 mV input CM step after release overshoots VBC by 38.9% on seed 12, against 17.3% with nominal devices.
     - major
     - Open. RZ 10 um with CC2 26 x 26 um gave at least 60.2 degrees over the 30 samples, with no margin left, and stretched the reset needed at fs -40 C to 2.03 us (seed 3), past the 2 us reset. CC 14 x 14 um alone left 53.1 degrees, and RZ 10 um alone 58.3 in reset at ff 125 C. A's bias devices (MA5, MA7 and MBP) at 2 / 4 um in place of 0.5 / 1 um, against the spread of A's currents, raised the least after release to 54.2 degrees with 8 of 30 still under 60 (the same decks, 2026-12-25).
     - ``asaku:case:loop_margin_mismatch``. The project's loop bench runs nominal devices only.
   * - P2 The supply rows at the cold corners
     - The mismatch rows run at tt, where the plan binds them. Over the same 30 seeds the supply reads 39.38 uA at mean + 3 sigma at ss -40 C and 39.41 uA at sf -40 C (sigma 1.77 and 1.80 uA), and 39.21 uA in reset at ss -40 C. The guard of two estimator spreads (M6) would ask for about 1 uA less there.
     - major
     - None in this point. The rows hold where they bind. Taking about 1 uA off the nominal (A's output stage draws 1.8 to 2.1 uA) or cutting the replica ratio further would restore the guard cold.
     - ``python3 -m asaku.mc --corner ss_cold --samples 30`` and ``--corner sf_cold`` print the rows there (README, Mismatch).
   * - P3 The pair current against its stated nominal under mismatch
     - Against the stated 24 uA, cmsweep's deviation is over 5% in 12 of 30 samples at tt (worst 14.5%) and in 15 of 30 at ss and sf -40 C (worst 16.9%). Against each sample's own current at the reset CM it is 0.25% or better.
     - none
     - None. The plan judges the pair current under mismatch by its flatness over CM (Specification, Mismatch), because N IB is only the nominal devices' current, and the nominal rows keep the stated nominal (R5). An absolute reading would need about four times less current sigma.
     - pair_current_flat_mc over 30 samples; pair_current at nine corners.
   * - P4 MIB's headroom on the resized point
     - MIB's VSD is 0.347 V against a VDSAT of 0.308 V at fs 125 C (0.387 and 0.295 V at ff 125 C, 0.858 V at sf -40 C). IB there reads 2.67% below four times MIBD's current (0.26% at tt). The cascodes under MB2/MB4 and MB7/MB8 keep 0.16 to 0.28 V above VDSAT at sf -40 C.
     - minor
     - None. The pair current holds within 1.75% of 24 uA at fs 125 C, and about 2.4 points of the 5% budget go to IB's headroom there.
     - pair_current at nine corners (signoff).
   * - P5 The reset under mismatch
     - With rst held to 20 us, a sample at fs -40 C (seed 3) needs 1.89 us to settle within 1% of its reset current, 1.83 us with the tc, and at 2 us it is 0.66% short. IB's turn-on through RIB is not the cause (vibf - vib under 0.1 mV at 2 us).
     - minor
     - The README gives the nominal 1.53 us and this figure. A longer reset follows any fix of P1 that adds capacitance to CC2.
     - ``make block`` with nominal devices; the samples are not run by the project's benches.
   * - P6 Offset sensitivity at the worst corner
     - An offset at A's input moves the pair current by 0.140 uA per mV at ff 125 C with the tc, in both phases, 0.134 at fs 125 C and 0.091 at tt, against the plan's 0.15.
     - minor
     - None. Any fix of P1 that lowers RX would break it.
     - ``make offset`` at tt (0.090 uA per mV); the hot corners with the tc are the reviewer's runs.
   * - P7 The resistor tempco and the nominal rows
     - With the tc, CMRR at fs 125 C is 57.0 dB against 59.0 dB flat, diff_gain at fs 125 C is 12.44 dB at mean - 3 sigma over 30 samples, and bandwidth at ss 125 C is 22.8 MHz at mean - 3 sigma.
     - minor
     - None. Every figure holds with the tc too.
     - ``asaku:kit:res_xhigh_tc``.
   * - P8 Bench voids
     - smallsig's held-reset search voided seeds 4 and 18 at ss 125 C with the tc, and the loop bench's op landed on impossible node voltages for ff 125 C seed 6 and fs -40 C seed 24 with the tc, while the start-up transients of the same seeds were normal.
     - minor
     - Open. The voids are caught, but a void fails a sign-off run.
     - ``asaku:case:smallsig_false_point``.
   * - P9 Lock-ups with RIB at 35 um
     - None found: 0 of 240 samples at the four -40 C corners with and without the tc, 0 of 120 at the four 125 C corners with the tc, and 0 of 180 with 10 ns and 500 ns supply ramps at ss, sf and fs -40 C with the tc.
     - none
     - None.
     - As B1.
   * - P10 The witness limit
     - mismatch_witness moved from 6.7 to 2.9 mV between two signoff runs.
     - minor
     - The limit is half the hand sigma of A's offset by the plan's rule, and A's larger pair and mirror took that sigma from 13.5 to 5.81 mV. The samples read 4.8 to 4.9 mV at every corner the reviewer ran.
     - mismatch_witness (signoff, 4.81 mV); ``make mismatch``.
   * - H1 Re-entry after CC2 drifts
     - CC2's switched plate cz2 floated while rstg was low. With the drawn junctions it drifts down by 12 to 16 mV/ms at 125 C. In the review a reset at ss -40 C from cz2 forced 0.16 V low left the pair at 3.8 uA at the end of the reset and 81% low 3 us after release, the B1 lock. On this point the state that a 20 ms hold at 125 C leaves (cz2 0.25 to 0.29 V low), carried to a reset at -40 C with cz2 still floating, recovered within 0.01% at all four processes (the runs of asaku/hold.py with MCH left out of the netlist, a probe outside CI). The review's forced case on the floating plate was not run again here.
     - major
     - While rstg is low, MCH ties cz2 to vh, the diode MHD fed by one MA7 finger from vbp. vh sits 10 mV below to 7 mV above VBC over the corners, so a later reset finds CC2 charged as the last one left it, and no node but the gates floats. benches/reentry.sp resets, holds 20 ms and resets again; for 125 C to -40 C ``make hold`` carries every node of the hot run into a cold run as .ic cards.
     - reentry (signoff, nine corners, 0.002% worst at ff -40 C); ``make hold`` from 125 C to -40 C at ss, ff, sf and fs (0.00% each); tests/test_hold.py: test_carried_state_continues_the_run, test_carried_state_must_be_where_the_run_starts, test_unsettled_first_reset_gives_no_figure, test_carried_state_refused_with_its_node; ``make block`` (71.5 degrees at least with the resistor tempco); doc/reset_state.md.
   * - H2 Zero junction area
     - Every transistor was netlisted with the kit subcircuit's zero junction area, so no schematic bench had drain or source junction capacitance, and BSIM4 put a fixed 10 fA on each junction at every temperature. M1's drain reads 50.1 fF at tt without the junctions and 59.8 fF on the extracted quad's devices. With the drawn junctions S1's drain leaks 7.8 pA at 125 C, more than the held-reset switch passes at 20 GOhm, and smallsig's op then ran away to VBC at the supply at the four 125 C corners.
     - major
     - Every transistor line of the templates, of the xschem schematics and of the bench copies of the switch carries the ad, as, pd and ps that asaku/layout draws for one finger (asaku/layout/junctions.py), and a line without them is refused by name. The held-reset target falls from 20 GOhm to the resistance that drops 10 mV at the gate's leakage, which the bench reads from its switch copy. The junctions took 5 degrees of loop margin at ss -40 C with the resistor tempco (59.4 degrees after release), so CC went from 12 to 13 um.
     - tests/test_junctions.py (the quad unit and switch as Magic extracts them, the refusal); tests/test_views.py test_drain_capacitance_against_extraction (58.6 fF on the schematic against 59.8 fF, within 10%) and the junction comparison of the schematic match; tests/test_leakage.py (S1's leakage by hand against ngspice at the 125 C corners); signoff on the schematic at nine corners and over 30 samples; ``make block`` (64.0 degrees at least). The wiring of fgquad adds 26 fF to M1's drain node, against 11 fF of wiring that the hand bandwidth budget leaves (``asaku:budget:bw_mhz``).
   * - H3 The longest time between resets
     - The gates lose 7.8 pA each through S1's and S2's drain junctions at 125 C, and the loop raises VBC by I / Cbc to make up for it, 11.7 to 15.0 mV/ms at the five 125 C corners. VBC at input CM 0.35 V reaches the top of A's range first. Nothing measured how long that takes or stated it.
     - major
     - benches/hold.sp resets, holds, then ramps the inputs from 0 V to the supply and reads the VBC headroom left at both ends of the CM range. The longest hold is 35.3 ms at ff 125 C, 35.6 to 42.8 ms at the other 125 C corners and minutes at 27 C and below, where the drift is ngspice's gmin. The README promises a reset at least every 20 ms, and the row hold_pair_current holds the pair current within 5% over 0.35 to 0.8 V after a 20 ms hold.
     - hold_pair_current (signoff, nine corners, 1.94% worst at fs 125 C); ``make hold`` (long transients at 0.9 and 1.1 times 35.3 ms at ff 125 C, 1.80% and 20.8%); tests/test_hold.py: test_drift_against_hand (15.47 mV/ms by hand against 15.44 at ff 125 C), test_longest_hold_against_long_transients (fs 125 C), test_range_ends_against_cmsweep, test_short_hold_voids_the_deck, test_hold_refused.
   * - H4 lvtn.4b
     - lvtn moved 0.37 um left on fgquad leaves 0.10 um of lvtn beyond the gates of both right-end dummies, against the kit's 0.18 um. Sign-off's DRC and LVS both pass it.
     - major
     - The project rule deck checks that lvtn encloses every gate it overlaps by 0.18 um, dummies and switches included, and a gate that lvtn covers only in part is a finding. It exits with 2 when no finger of the quad lies under lvtn.
     - tests/test_rules.py: test_lvtn_off_right_dummies_fails, test_lvtn_at_enclosure_passes, test_lvtn_5nm_short_fails, test_gate_partly_under_lvtn_fails, test_lvtn_over_switch_fails, test_missing_lvtn_fails, test_command_lvtn; ``asaku:tool:lvtn_4b``.
   * - H5 A reset that ends short
     - At 1.33 V and ss -40 C both gates are 12.9 mV below VBC at the end of the 2 us reset while the pair current has settled (1.53 us), so the judgement by the current alone passed.
     - minor
     - The startup bench reads both gates against VBC at the release (fg_reset_mv) and the last time before release that either leaves 1 mV of VBC (fg_settle_us). ``make block`` fails a corner where a gate is more than 1 mV from VBC at the release or settles later than 0.2 us before it.
     - tests/test_block.py: test_reset_cut_short_fails_on_the_gates (ss -40 C released 0.4 us after the ramp, gates 7.56 mV short), test_standard_vt_switches_fail_on_the_gates_after_a_slow_ramp (the 1.33 V case settles with the low-Vt switches), test_startup_results; tests/test_benches.py: test_startup_gate_readings. ``make block``: the gates settle by 1.21 us after the ramp (fs -40 C).

   * - K1 A reset after a fast return of the input CM
     - At ss and sf -40 C, with the input CM held at 0.8 V and stepped back to 0.625 V in 1 ns at the rst edge (or 20 to 500 ns before it), the pair current is 1.27 uA (ss) and 0.86 uA (sf) 3 us after release, against 24.2 uA. The gates drop, X runs up to 1.32 V, VREF follows it through RX to 1.14 V out of A's input range, and VBC creeps up at a few mV per us behind CC and CC2 instead of slewing. The netlist with the plate floating fails the same way (6.3 and 4.9 uA).
     - blocker
     - Open, and older than the held plate. Keeping X and VREF inside A's input range (a clamp at X a little above VREF, or RX returned into a node that X cannot drag) was proposed and is not built, and no input CM slew limit is stated yet.
     - tests/test_hold.py test_reset_after_a_fast_cm_return (strict xfail, 95.7% low at ss -40 C on this point); ``asaku:case:cm_step_lock``.
   * - K1a A fast CM step during hold
     - At ss and sf -40 C a 100 mV step of the input CM in 1 ns leaves the pair current 60.5% (ss) and 62.8% (sf) low 0.5 us later, back within 1.5 us. After 175 mV it is still 86.9% low at 1.49 us (ss). A 50 mV step settles within 0.5 us.
     - major
     - Open with K1, same cause.
     - ``asaku:case:cm_step_lock``.
   * - K2 The kick at release
     - vh is not exactly VBC in reset, so cz2 steps when MCH closes at release and kicks a2. At MHD's first width (0.58 um) vh sat 0.4 to 20.2 mV above VBC, the pair current dipped 0.9% (sf -40 C) to 4.8% (fs -40 C), and settling to 1% took 0.34 to 0.48 us where the dip passed 1%, against 28 ns with the plate floating. Under mismatch vh sits -31 to +55 mV from VBC over 100 samples (sigma 12.5 to 14.1 mV, mostly MHB's current), and the worst sample dips 12.4% (ss -40 C, 0.46 us to settle). Every case is within 0.01% 3 us after release.
     - minor
     - MHD went from 0.58 to 0.9 um, which centres vh at 10 mV below to 7 mV above VBC over the nine corners, and the stretch row settling reads 1.41 to 2.37 us (2.03 with the plate floating). The mismatch spread stays: a larger MHB at the same current needs a longer device than MBP, whose current then no longer tracks (0.12 to 0.22 uA at 1.5 / 3 um).
     - ``make block`` start-up table (settling); settling (stretch, signoff); doc/reset_state.md.
   * - K3 CC2 on a2 after release
     - After release CC2 hangs from a2 to vh (about 206 kOhm at ff 125 C), a doublet near 1 MHz. The crossover falls 24 to 32%, T at 10 kHz by 0.40 to 0.44 dB and CMRR with it, and after a 10 mV CM step the pair current settles in 303 ns instead of 121 ns (sf -40 C) and 502 ns instead of 157 ns (ff 125 C). The phase margin stays at 72.9 degrees or more.
     - minor
     - Accepted. CC2 went from 20 to 21 um, which brings the drop of T at 10 kHz with rstg high back from 3.0 to 3.2 (at least 3). smallsig reads CMRR 57.36 dB at fs 125 C against 57.79 before, and the hand crossover of the loop test now takes A's second pole with CC2 on a2.
     - cmrr (signoff); tests/test_block.py test_hold_crossover_against_hand (2.78 MHz against 2.45 by hand at tt); ``make block`` (133 against 429 at ss -40 C).
   * - K4 Supply current
     - MHB adds 0.25 to 0.29 uA in both phases. Over 100 samples at sf -40 C the reset supply reads 38.96 uA at mean + 3 sigma.
     - note
     - None. The rows hold at tt with 38.61 and 38.42 uA; the cold corners stand in ``asaku:case:supply_guard_cold``.
     - supply_current_mc, supply_current_reset_mc (signoff).
   * - K5 Overlap at the rstg edges
     - With 0.2 ns edges MCH and MCN/MCP conduct together above 1 uS for 62 ps at ff 125 C on the rising edge, moving 0.5 fC. Edges of 1 and 5 ns show no overlap.
     - note
     - None.
     - None.
   * - K6 Documents
     - The design point's comment cites H1 for the hold while the plan's Reset section cites H3. The plan's Benches section says that CC2 is out while rstg is low, and its device table does not name MCH, MHB or MHD.
     - note
     - The comment stays on H1, whose finding the hold fixes. The plan is not the project's to edit.
     - ``asaku:case:plan_reset_text``.
   * - T1 A slow supply ramp
     - 15 us ramp, fs -40 C: standard-Vt switches left the gates 413 mV below VBC at release, the pair 18.5% off.
     - major
     - S1 and S2 low Vt.
     - ``make block`` (ramp15us); pair_current_slow_ramp.
   * - T2 Power-up and bandwidth
     - Inputs falling from the supply during reset lock sf -40 C, late ibias leaves the gates off, and extracted fgquad gives under 20 MHz at ss 125 C.
     - major
     - Stated in the README.
     - ``asaku:case:cm_step_lock``; fgamp:spec:bandwidth.

fgquad is drawn and signed off on its own. fgamp exists as a netlist, is judged on the schematic by signoff's benches at nine corners and over 30 mismatch samples, and is simulated by ``make block`` (start-up at nine corners, loop gain at ss -40 C and ff 125 C in both phases, VBC range at three corners). Its layout and the rows on the extracted block come in later steps, and each covering test of those stays on the pending list under the key named above until its step lands.

The review also found that the two layout faults of the quad fail LVS and the project rule deck as planned. Both are now planted on every sign-off run. open_fg_strap leaves out the strap from M1r's gate to the FG1 track and is caught by LVS of fgquad. no_guard_ring leaves the tap ring out and is caught by ``make rules``, which prints ``ring: no tap ring around the quad``. The rule deck's own tests are in tests/test_rules.py.
