# fgamp reset state

fgamp keeps its operating point as charge on the floating gates FG1 and FG2, so every operation starts with a reset. Two things decide how well a reset works after the last one: nodes that drift while rst is low, and the charge that the gates lose through the junctions of S1 and S2 between resets.

## CC2 held while rstg is low

CC2 joins A's Miller capacitor CC through MCN/MCP while rstg is high. Its switched plate cz2 used to float while rstg was low and drifted down by 12 to 16 mV/ms at 125 C. Now MCH ties cz2 to vh while rstg is low. vh is the diode MHD, fed by MHB (one MA7 finger from vbp, 0.27 uA). It sits at the level that cz has in reset, within 10 mV below to 7 mV above VBC over the nine corners (make block, start-up bench). The replicas run at VDS = VREF and the diode at VGS, so MHD is drawn wider than the replica's current density would give.

| device | type | W / L um | connection |
|---|---|---|---|
| CC2 | cap_mim_m3_1 | 21 x 21 | a2 to cz2 |
| MCH | nfet_01v8_lvt | 0.42 / 0.35 | cz2 to vh, gate rstgb |
| MHB | pfet_01v8_lvt | 0.5 / 1.0 | vdd to vh, gate vbp |
| MHD | nfet_01v8_lvt | 0.9 / 1.0 | diode on vh |

The held plate costs two things. After release CC2 hangs from a2 to vh, so T at 10 kHz after release fell from 453 to 431 at ss -40 C, and the rstg check (T in held reset with rstg high against rstg low) read 3.0 against at least 3. CC2 went from 20 to 21 um, and the check reads 3.2 (133 against 429). At the release MCH puts the difference of vh and cz onto a2, which moves the pair current by more than 1% for up to 0.35 us after the release at sf 125 C (the stretch row settling read 1.41 to 2.37 us after this change, against 1.40 to 2.03 with the plate floating, and reads 1.07 to 2.47 us from discharged gates with the low-Vt switches).

Loop gain with the loop opened at VBC (`python3 -m asaku.block --loop-corners all`, run of 2026-12-26 with the low-Vt switches, run folders build/block-all/loop), least phase margin over the nine corners:

| phase | nominal resistors | with the kit's body tempco by hand |
|---|---|---|
| reset | 75.5 deg (sf -40 C) | 65.9 deg (sf -40 C) |
| after release | 72.9 deg (ff 125 C) | 72.1 deg (ff 125 C) |

At ss -40 C with the tempco the margin after release went from 64.0 degrees with the plate floating to 77.8.

## Reset after a supply ramp

While the supply ramps with rst high, the replicas carry little, x follows the supply and A takes VBC up with it. The switches must bring the gates to VBC as A brings it back down after the ramp. S1 and S2 are low Vt for that reason. A standard-Vt switch, with rst at the supply, passes a gate only up to about 0.8 V below it at -40 C, and after a 15 us ramp at fs -40 C it left both gates 413 mV below VBC 2 us after the ramp.

Start-up at the nine corners after supply ramps of 10 ns to 1 ms, with rst and rstg high from the start of the ramp, release 2 us after its end, both gates discharged at the start and 2 uA in ibias from t = 0 (`python3 -m asaku.block --ramps 0.01,0.3,1,3,5,15,50,100,1000 --out build/block-ramps`, run of 2026-12-26, res_xhigh_po scaled by its body tc). Times count from the end of the ramp, and the worst corner is named:

| ramp | reset needed us | gates settled us | gates from VBC at release mV, largest | pair deviation at the read % |
|---|---|---|---|---|
| 10 ns | 1.51 (fs_cold) | 1.34 (ss_hot) | 0.008 | 1.28 (fs_hot) |
| 300 ns | 1.22 (fs_cold) | 1.05 (ss_hot) | 0.001 | 1.28 (fs_hot) |
| 1 us | 0.73 (ss_cold) | 0.42 (ss_hot) | 0.000 | 1.28 (fs_hot) |
| 3 us | 0.83 (fs_cold) | 0.54 (fs_cold) | 0.000 | 1.28 (fs_hot) |
| 5 us | 1.03 (fs_cold) | 0.74 (fs_cold) | 0.000 | 1.28 (fs_hot) |
| 15 us | 1.02 (fs_cold) | 0.73 (fs_cold) | 0.000 | 1.28 (fs_hot) |
| 50 us to 1 ms | 0 | 0 | 0.000 | 1.28 (fs_hot) |

With flat resistors and the 100 ns ramp of `make block` the reset needs up to 1.40 us (fs_hot) and the gates up to 1.21 us (fs_cold). A time of 0 means that the reset had settled before the supply reached 1.4 V. `make block` runs the 15 us ramp at every corner, and the CM sweep after it with a reset at 0.65 V at fs -40 C against the 5% of the pair_current row (README, Results).

## Longest time between resets

After release the gates lose charge through S1's and S2's drain junctions (8.0 pA each at 125 C), and the loop makes up for it by raising VBC at I / Cbc. VBC at input CM 0.35 V reaches the top of A's range first. benches/hold.sp resets, releases, holds for t_hold with the inputs at 0.625 V, then ramps the inputs from 0 V to the supply at cmsweep's rate. It reads the VBC drift over the hold, the pair current over 0.35 to 0.8 V, and where the pair comes within 5% of nominal on the way up and leaves it again, which gives the VBC headroom left at each end of the CM range. The longest hold is t_hold plus the headroom over the drift.

Results of `make hold` at t_hold = 20 ms (run of 2026-12-26 with the low-Vt switches, run folders build/hold/hold):

| corner | VBC drift mV/ms | VBC at 0.35 V | left at the top mV | VBC at 0.8 V | left at the bottom mV | longest hold | pair deviation after 20 ms % |
|---|---|---|---|---|---|---|---|
| tt | 0.002095 | 0.917 | 484 | 0.233 | 220 | 3.8 min | 0.94 |
| ss_cold | 0.0008521 | 0.985 | 415 | 0.303 | 292 | 8.1 min | 1.15 |
| ss_hot | 12.06 | 1.124 | 275 | 0.444 | 425 | 42.8 ms | 0.80 |
| ff_cold | 0.001008 | 0.939 | 461 | 0.255 | 244 | 7.6 min | 0.65 |
| ff_hot | 15.44 | 1.144 | 236 | 0.462 | 446 | 35.3 ms | 1.08 |
| sf_cold | 0.0008772 | 0.933 | 468 | 0.249 | 239 | 8.9 min | 1.01 |
| sf_hot | 13.6 | 1.102 | 298 | 0.420 | 402 | 41.9 ms | 0.76 |
| fs_cold | 0.0009724 | 0.992 | 409 | 0.308 | 297 | 7.0 min | 0.67 |
| fs_hot | 13.6 | 1.160 | 212 | 0.479 | 464 | 35.6 ms | 1.94 |

The benches run at gmin 1e-15, which puts about 0.5 fA across each junction and about 0.9 mV/s of drift on VBC. That is the whole drift at -40 C (1e-5 mV/ms at ss -40 C with gmin 1e-17) and about 40% of it at tt (1.2 mV/s with gmin 1e-17), so the cold and tt figures are lower bounds set by the simulator. At 125 C the drift agrees with the hand figure: 15.47 mV/ms by I / Cbc against 15.44 in ngspice at ff 125 C (tests/test_hold.py).

The least longest hold is 35.3 ms at ff 125 C. `make hold` checks it with two long transients at that corner: after 0.9 times it (31.8 ms) the pair deviation is 1.80%, and after 1.1 times (38.8 ms) it is 20.8%, with the pair coming within 5% only at CM 0.381 V.

With the inputs at 0.8 V through the hold, where vbc starts lowest and the low-Vt switches' channel adds to the junction leakage (11.7 pA against 8.0 pA with vbc at 0.10 V and the gate at 0.45 V, ff 125 C), a probe run of the same bench at the four 125 C corners on 2026-12-26 read a drift of up to 15.63 mV/ms and a pair deviation of 1.09% after 20 ms (ff 125 C), so the longest hold there is about 34.8 ms. The bench keeps the inputs at 0.625 V.

fgamp must be reset at least every 20 ms. The row hold_pair_current of signoff/fgamp.toml holds the pair current within 5% over 0.35 to 0.8 V after a hold of 20 ms at the nine corners (signoff, 1.94% worst at fs 125 C).

## Re-entry

benches/reentry.sp resets, releases, holds for 20 ms, and resets again for 2 us. It compares the pair current 3 us after the second release with the same read after the first. A run whose first reset did not settle (a gate more than 1 mV from VBC at release, or the first read more than 5% from nominal) prints no figure. The row reentry of signoff/fgamp.toml holds the difference within 5% at the nine corners.

ngspice keeps one temperature per run, so the case of a part that ran at 125 C and is reset at -40 C takes two runs. `make hold` reads every node at the end of the 125 C hold and starts the same deck at -40 C with carry=1 from those voltages as .ic cards (no first reset, supply up from the start), and holds the second read against the first read of the -40 C run. The cold run must start within 1 mV of every carried node, or it is refused.

Results of the same `make hold` (run folders build/hold/reentry and build/hold/carried):

| corner | first read uA | second read uA | deviation % | peak supply in the second reset uA | VBC before it V | cz2 before it V |
|---|---|---|---|---|---|---|
| tt | 24.16 | 24.16 | 0.00 | 36.1 | 0.499 | 0.495 |
| ss_cold | 24.22 | 24.22 | 0.00 | 36.1 | 0.568 | 0.566 |
| ss_hot | 24.19 | 24.19 | 0.00 | 46.8 | 0.705 | 0.460 |
| ff_cold | 24.11 | 24.11 | 0.00 | 36.3 | 0.520 | 0.516 |
| ff_hot | 23.83 | 23.83 | 0.00 | 56.9 | 0.723 | 0.410 |
| sf_cold | 24.18 | 24.18 | 0.00 | 36.1 | 0.515 | 0.505 |
| sf_hot | 24.16 | 24.16 | 0.00 | 50.1 | 0.682 | 0.398 |
| fs_cold | 24.15 | 24.15 | 0.00 | 36.0 | 0.574 | 0.577 |
| fs_hot | 23.61 | 23.61 | 0.00 | 51.5 | 0.740 | 0.474 |
| ss_hot to ss_cold | 24.22 | 24.22 | 0.00 | 71.5 | 0.995 | 0.566 |
| ff_hot to ff_cold | 24.11 | 24.11 | 0.00 | 126.4 | 1.026 | 0.516 |
| sf_hot to sf_cold | 24.18 | 24.18 | 0.00 | 92.4 | 0.978 | 0.505 |
| fs_hot to fs_cold | 24.15 | 24.15 | 0.00 | 101.0 | 1.037 | 0.577 |

The second reset pulls VBC back from where the hold left it, and the supply peaks at up to 126 uA while it does so (ff, 125 C to -40 C). The supply rows judge the settled current, which reads as after the first reset.

With the standard-Vt switches the same runs with MCH left out (cz2 floating) also recovered within 0.01%, with cz2 drifted 0.25 to 0.29 V low at the 125 C corners after 20 ms. The lock that the fourth review found from a forced plate (design review H1) did not appear from the leaked state of 20 ms. The hold stays, because the plan allows no floating node but the gates.
