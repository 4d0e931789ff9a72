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

The held plate costs two things. After release CC2 hangs from a2 to vh, so T at 10 kHz after release fell from 453 to 431 at ss -40 C, and the rstg check (T in held reset with rstg high against rstg low) read 3.0 against at least 3. CC2 went from 20 to 21 um, and the check reads 3.2 (133 against 429). At the release MCH puts the difference of vh and cz onto a2, which moves the pair current by more than 1% for up to 0.35 us after the release at sf 125 C (the stretch row settling reads 1.41 to 2.37 us, against 1.40 to 2.03 with the plate floating).

Loop gain with the loop opened at VBC (`python3 -m asaku.block --loop-corners all`, run folders build/block-all/loop), least phase margin over the nine corners:

| phase | nominal resistors | with the kit's body tempco by hand |
|---|---|---|
| reset | 76.5 deg (ff 125 C) | 71.5 deg (ff 125 C) |
| after release | 72.9 deg (ff 125 C) | 72.1 deg (ff 125 C) |

At ss -40 C with the tempco the margin after release went from 64.0 degrees with the plate floating to 77.8.

## Longest time between resets

After release the gates lose charge through S1's and S2's drain junctions (7.8 pA each at 125 C), and the loop makes up for it by raising VBC at I / Cbc. VBC at input CM 0.35 V reaches the top of A's range first. benches/hold.sp resets, releases, holds for t_hold with the inputs at 0.625 V, then ramps the inputs from 0 V to the supply at cmsweep's rate. It reads the VBC drift over the hold, the pair current over 0.35 to 0.8 V, and where the pair comes within 5% of nominal on the way up and leaves it again, which gives the VBC headroom left at each end of the CM range. The longest hold is t_hold plus the headroom over the drift.

Results of `make hold` at t_hold = 20 ms (run folders build/hold/hold):

| corner | VBC drift mV/ms | VBC at 0.35 V | left at the top mV | VBC at 0.8 V | left at the bottom mV | longest hold | pair deviation after 20 ms % |
|---|---|---|---|---|---|---|---|
| tt | 0.002055 | 0.917 | 484 | 0.233 | 220 | 3.9 min | 0.91 |
| ss_cold | 0.0008521 | 0.985 | 415 | 0.303 | 292 | 8.1 min | 1.14 |
| ss_hot | 11.71 | 1.117 | 282 | 0.437 | 418 | 44.1 ms | 0.84 |
| ff_cold | 0.001013 | 0.939 | 462 | 0.254 | 244 | 7.6 min | 0.73 |
| ff_hot | 14.99 | 1.135 | 245 | 0.453 | 436 | 36.3 ms | 1.04 |
| sf_cold | 0.0008722 | 0.933 | 468 | 0.249 | 239 | 8.9 min | 1.00 |
| sf_hot | 13.2 | 1.093 | 306 | 0.412 | 394 | 43.2 ms | 0.75 |
| fs_cold | 0.0009724 | 0.991 | 409 | 0.308 | 297 | 7.0 min | 0.72 |
| fs_hot | 13.2 | 1.152 | 221 | 0.471 | 456 | 36.7 ms | 1.94 |

The benches run at gmin 1e-15, which puts about 0.5 fA across each junction and about 0.9 mV/s of drift on VBC. That is the whole drift at -40 C (1e-5 mV/ms at ss -40 C with gmin 1e-17) and about 40% of it at tt (1.2 mV/s with gmin 1e-17), so the cold and tt figures are lower bounds set by the simulator. At 125 C the drift agrees with the hand figure: 15.01 mV/ms by I / Cbc against 14.99 in ngspice at ff 125 C (tests/test_hold.py).

The least longest hold is 36.3 ms at ff 125 C. `make hold` checks it with two long transients at that corner: after 0.9 times it (32.7 ms) the pair deviation is 1.80%, and after 1.1 times (40.0 ms) it is 25.7%, with the pair coming within 5% only at CM 0.381 V.

fgamp must be reset at least every 20 ms. The row hold_pair_current of signoff/fgamp.toml holds the pair current within 5% over 0.35 to 0.8 V after a hold of 20 ms at the nine corners (signoff, 1.94% worst at fs 125 C).

## Re-entry

benches/reentry.sp resets, releases, holds for 20 ms, and resets again for 2 us. It compares the pair current 3 us after the second release with the same read after the first. A run whose first reset did not settle (a gate more than 1 mV from VBC at release, or the first read more than 5% from nominal) prints no figure. The row reentry of signoff/fgamp.toml holds the difference within 5% at the nine corners.

ngspice keeps one temperature per run, so the case of a part that ran at 125 C and is reset at -40 C takes two runs. `make hold` reads every node at the end of the 125 C hold and starts the same deck at -40 C with carry=1 from those voltages as .ic cards (no first reset, supply up from the start), and holds the second read against the first read of the -40 C run. The cold run must start within 1 mV of every carried node, or it is refused.

Results of `make hold` (run folders build/hold/reentry and build/hold/carried):

| corner | first read uA | second read uA | deviation % | peak supply in the second reset uA | VBC before it V | cz2 before it V |
|---|---|---|---|---|---|---|
| tt | 24.16 | 24.16 | 0.00 | 36.1 | 0.499 | 0.495 |
| ss_cold | 24.22 | 24.22 | 0.00 | 36.1 | 0.568 | 0.566 |
| ss_hot | 24.19 | 24.19 | 0.00 | 46.1 | 0.698 | 0.460 |
| ff_cold | 24.11 | 24.11 | 0.00 | 36.3 | 0.520 | 0.516 |
| ff_hot | 23.83 | 23.83 | 0.00 | 56.1 | 0.714 | 0.410 |
| sf_cold | 24.18 | 24.18 | 0.00 | 36.1 | 0.515 | 0.505 |
| sf_hot | 24.16 | 24.16 | 0.00 | 49.7 | 0.674 | 0.398 |
| fs_cold | 24.15 | 24.15 | 0.00 | 36.0 | 0.573 | 0.577 |
| fs_hot | 23.61 | 23.61 | 0.00 | 49.7 | 0.732 | 0.474 |
| ss_hot to ss_cold | 24.22 | 24.22 | 0.00 | 41.6 | 0.988 | 0.566 |
| ff_hot to ff_cold | 24.11 | 24.11 | 0.00 | 104.6 | 1.017 | 0.516 |
| sf_hot to sf_cold | 24.18 | 24.18 | 0.00 | 86.3 | 0.970 | 0.505 |
| fs_hot to fs_cold | 24.15 | 24.15 | 0.00 | 39.4 | 1.029 | 0.577 |

The second reset pulls VBC back from where the hold left it, and the supply peaks at up to 105 uA while it does so (ff, 125 C to -40 C). The supply rows judge the settled current, which reads as after the first reset.

On this point the same runs with MCH left out (cz2 floating) also recover within 0.01%, with cz2 drifted 0.25 to 0.29 V low at the 125 C corners after 20 ms. The lock that the fourth review found from a forced plate (design review H1) did not appear from the leaked state of 20 ms. The hold stays, because the plan allows no floating node but the gates.
