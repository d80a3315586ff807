# The sizing tool against ngspice

The sizing tool is meant to size new designs, so it is compared with ngspice not only at the design record's own point but at other design points of the same extracted `twd_cell`. This report gives the points, the bounds that they are held to, and the errors of one run.

## Design points

Each point is a whole design record in `tests/cases/points/`. It keeps the record's banks and unit cell and changes the stage count, IREF and the lines. Its stage capacitances are the tool's figures for the extracted cell at tt and the default code, at 50 GHz and the point's IREF. Its lines follow the record's rule, so that `z0_ohm` is the base section's inductance over its tap capacitance and the collector tap is padded to the base tap. The source and every termination are `z0_ohm`.

| Point | Stages | IREF | Section | Base padding | Collector padding | z0_ohm |
|---|---|---|---|---|---|---|
| `twdriver` (the record) | 6 | 1.5 mA | 70 pH | 0 fF | 16.2 fF | 50 ohm |
| `four_stages` | 4 | 2.3 mA | 90 pH | 6.0 fF | 23.6 fF | 50 ohm |
| `five_stages` | 5 | 1.8 mA | 60 pH | 0 fF | 17.5 fF | 45.1 ohm |
| `seven_stages` | 7 | 1.25 mA | 80 pH | 0 fF | 17.5 fF | 52.3 ohm |
| `eight_stages` | 8 | 1.0 mA | 50 pH | 0 fF | 17.5 fF | 41.5 ohm |
| `eight_stages_low_z` | 8 | 1.5 mA | 55 pH | 0 fF | 17.5 fF | 43.3 ohm |

`eight_stages_low_z` has more stages and a lower line impedance than the record, as the point had where an earlier model of the tool was 16 % optimistic in bandwidth.

## How to run the comparison

```
make bench JOBS=5
```

`make bench` extracts `twd_cell`, predicts each point at the three corners and the four extreme codes with the extracted parasitics, and runs the ac bench on the same netlist at the same corner and code, `JOBS` ngspice runs at once on one thread each. It prints one row a run, the worst errors, and a line for each run that misses a bound, and exits with status 1 when one does.

| Figure | Bound |
|---|---|
| gain error, tool less ngspice | within 1.0 dB |
| bandwidth error, over ngspice's bandwidth | within 10 % |
| peaking error, tool less ngspice | within 1.0 dB, where ngspice's peaking is under 3 dB |

## Results

The run of `make bench JOBS=5` on the code of commit d4ca858, on this 8-core machine, kept all 72 runs within the bounds. The run on the code of commit 5df82b2, whose tool reduces the drawn emitter side in a modal form, printed every figure of the tables below the same to its last digit.

| Run | Tool, 72 predictions | ngspice, one thread | Ratio |
|---|---|---|---|
| d4ca858, direct reduction at each frequency | 123 s | 3562 s | 29 |
| 5df82b2, modal reduction | 7.96 s | 5888 s | 740 |

Each prediction was timed with its device runs cached and its reduction made afresh. In the run of 5df82b2 one prediction took 0.055 s to 0.24 s, against 1.1 s to 2.6 s in the run of d4ca858. The ngspice runs of 5df82b2 took 1.65 times as long in all as those of d4ca858, with nothing else running on the machine, and the cause was not looked into. `make bench` fails when the ratio falls under 100.

A whole sizing report with the extracted netlist, `bocsizer size design/twdriver.toml --netlist build/extracted/twd_cell.spice` with its device runs cached, took 14.4 s of one thread at 5df82b2, the median of three runs on one core. It printed the same report as the code of e24f137, before the modal reduction, which took 268 s for it in one run on one core while CI ran on two others.

| Point | Worst gain error | Worst bandwidth error | Worst peaking error, ngspice under 3 dB |
|---|---|---|---|
| `twdriver` | -0.16 dB, fast_cold, 0, 0 | +6.1 %, tt, 0, 31 | +0.27 dB, fast_cold, 0, 31 |
| `four_stages` | -0.16 dB, fast_cold, 0, 0 | +2.6 %, slow_hot, 0, 31 | +0.31 dB, tt, 0, 31 |
| `five_stages` | -0.16 dB, fast_cold, 0, 0 | +7.9 %, fast_cold, 0, 31 | +0.30 dB, fast_cold, 0, 31 |
| `seven_stages` | -0.15 dB, fast_cold, 0, 0 | +9.6 %, fast_cold, 0, 31 | +0.21 dB, tt, 0, 0 |
| `eight_stages` | -0.16 dB, fast_cold, 0, 0 | +3.5 %, tt, 0, 31 | +0.20 dB, tt, 0, 0 |
| `eight_stages_low_z` | -0.15 dB, fast_cold, 0, 0 | +5.1 %, tt, 0, 31 | +0.21 dB, tt, 0, 0 |

Each place names the corner, `ccode` and `rcode`. The tool reads the gain 0.07 dB to 0.16 dB low everywhere. Its bandwidth is most optimistic with the C bank open and the R bank at its least, `ccode` 0 and `rcode` 31, and the worst case, +9.6 % at `seven_stages` and fast_cold, is close to the bound. With both banks closed the error stays within 1.5 %.

The peaking follows ngspice within 0.31 dB wherever ngspice peaks by less than 3 dB. Where ngspice peaks by more, the tool does not follow it. At `four_stages` and fast_cold, whose 90 pH sections carry 6 fF of base padding, ngspice peaks by 6.95 dB to 14.99 dB and the tool by 11.17 dB to 24.92 dB. Such a point is close to oscillation, and the tool's peaking there says only that. Eight other runs peak by 3.04 dB to 4.96 dB in ngspice, and there the tool is within 1.7 dB of it.

## Where the error comes from

A half-stage of the schematic `twd_cell`, held at the tool's bias with its collectors at AC ground, gives ngspice's transadmittance within 1 % and 2.2 degrees and its input susceptance within 2 % at 50 GHz and 100 GHz, at tt with both codes at 0 and at 31. `tests/test_stage_two_port.py` holds those figures. The input conductance at 100 GHz is 9 % to 11 % high in the tool there. One run of the same comparison on the extracted cell, outside the tests, put the input conductance at 100 GHz 8 % low with `ccode` 0 and `rcode` 31 and 5 % high with both codes at 31. A lower input conductance loads the base line less, so that code's bandwidth reads high. That part of the input conductance comes from Q2's own high-frequency behaviour in the kit's model, which the hybrid-pi at one operating point does not carry in full.

The first model lumped the emitter network. It stamped the R bank as one resistance, so that the open branches and their switches' capacitance vanished, and it put all of the emitter's wiring capacitance, about 30 fF, on the Q2 emitter ahead of the emitter wiring's resistance. The tool now models each branch and takes the extracted emitter side as drawn. At the record's own point, the agreement bench's bandwidth error at tt fell from 6.7 % to 1.9 %.

## The schematic cases

`tests/test_tool_points.py` keeps one design point a corner on the schematic cell, with no parasitics in the tool, at `ccode` 0 and `rcode` 31, and fails when the gain error passes 1 dB or the bandwidth error 10 %. In the test run of commit d4ca858 they gave these errors.

| Point | Corner | Gain error | Bandwidth error |
|---|---|---|---|
| `eight_stages_low_z` | tt | +0.00 dB | -3.8 % |
| `five_stages` | slow_hot | -0.00 dB | -3.1 % |
| `seven_stages` | fast_cold | -0.01 dB | -3.4 % |

## Every run

| Point | Corner | ccode, rcode | Gain, tool | Gain, ngspice | Bandwidth, tool | Bandwidth, ngspice | Error | Peaking, tool | Peaking, ngspice |
|---|---|---|---|---|---|---|---|---|---|
| twdriver | tt | 0, 0 | 13.20 dB | 13.33 dB | 153.8 GHz | 150.6 GHz | +2.2 % | 1.63 dB | 1.43 dB |
| twdriver | tt | 0, 31 | 14.50 dB | 14.59 dB | 139.5 GHz | 131.5 GHz | +6.1 % | 0.00 dB | 0.00 dB |
| twdriver | tt | 31, 0 | 13.21 dB | 13.34 dB | 147.1 GHz | 146.9 GHz | +0.1 % | 2.06 dB | 1.89 dB |
| twdriver | tt | 31, 31 | 14.50 dB | 14.59 dB | 130.5 GHz | 130.1 GHz | +0.3 % | 0.31 dB | 0.25 dB |
| twdriver | slow_hot | 0, 0 | 11.93 dB | 12.04 dB | 109.6 GHz | 106.9 GHz | +2.5 % | 0.48 dB | 0.30 dB |
| twdriver | slow_hot | 0, 31 | 13.04 dB | 13.12 dB | 95.2 GHz | 91.5 GHz | +4.0 % | 0.00 dB | 0.00 dB |
| twdriver | slow_hot | 31, 0 | 11.93 dB | 12.05 dB | 106.0 GHz | 105.9 GHz | +0.1 % | 0.83 dB | 0.67 dB |
| twdriver | slow_hot | 31, 31 | 13.05 dB | 13.12 dB | 92.7 GHz | 93.0 GHz | -0.4 % | 0.00 dB | 0.00 dB |
| twdriver | fast_cold | 0, 0 | 14.45 dB | 14.61 dB | 197.3 GHz | 194.9 GHz | +1.2 % | 3.40 dB | 3.18 dB |
| twdriver | fast_cold | 0, 31 | 15.92 dB | 16.02 dB | 195.1 GHz | 192.9 GHz | +1.1 % | 1.50 dB | 1.23 dB |
| twdriver | fast_cold | 31, 0 | 14.46 dB | 14.61 dB | 194.3 GHz | 193.2 GHz | +0.6 % | 3.44 dB | 3.51 dB |
| twdriver | fast_cold | 31, 31 | 15.92 dB | 16.02 dB | 191.7 GHz | 190.7 GHz | +0.5 % | 1.58 dB | 1.62 dB |
| eight_stages | tt | 0, 0 | 13.41 dB | 13.54 dB | 136.7 GHz | 132.6 GHz | +3.1 % | 1.06 dB | 0.86 dB |
| eight_stages | tt | 0, 31 | 14.61 dB | 14.70 dB | 118.5 GHz | 114.5 GHz | +3.5 % | 0.00 dB | 0.00 dB |
| eight_stages | tt | 31, 0 | 13.42 dB | 13.54 dB | 131.0 GHz | 130.9 GHz | +0.1 % | 1.46 dB | 1.29 dB |
| eight_stages | tt | 31, 31 | 14.61 dB | 14.70 dB | 115.5 GHz | 115.1 GHz | +0.3 % | 0.00 dB | 0.00 dB |
| eight_stages | slow_hot | 0, 0 | 12.09 dB | 12.21 dB | 96.4 GHz | 94.1 GHz | +2.5 % | 0.20 dB | 0.09 dB |
| eight_stages | slow_hot | 0, 31 | 13.12 dB | 13.20 dB | 80.4 GHz | 78.4 GHz | +2.6 % | 0.00 dB | 0.00 dB |
| eight_stages | slow_hot | 31, 0 | 12.10 dB | 12.21 dB | 94.2 GHz | 94.1 GHz | +0.1 % | 0.44 dB | 0.28 dB |
| eight_stages | slow_hot | 31, 31 | 13.12 dB | 13.20 dB | 81.0 GHz | 80.8 GHz | +0.2 % | 0.00 dB | 0.00 dB |
| eight_stages | fast_cold | 0, 0 | 14.72 dB | 14.88 dB | 191.4 GHz | 188.3 GHz | +1.7 % | 2.15 dB | 1.95 dB |
| eight_stages | fast_cold | 0, 31 | 16.09 dB | 16.19 dB | 184.7 GHz | 180.5 GHz | +2.3 % | 0.24 dB | 0.20 dB |
| eight_stages | fast_cold | 31, 0 | 14.73 dB | 14.88 dB | 185.7 GHz | 185.4 GHz | +0.2 % | 2.61 dB | 2.43 dB |
| eight_stages | fast_cold | 31, 31 | 16.09 dB | 16.20 dB | 170.5 GHz | 172.9 GHz | -1.4 % | 0.74 dB | 0.68 dB |
| eight_stages_low_z | tt | 0, 0 | 14.43 dB | 14.56 dB | 141.9 GHz | 138.9 GHz | +2.2 % | 1.47 dB | 1.26 dB |
| eight_stages_low_z | tt | 0, 31 | 15.72 dB | 15.81 dB | 130.2 GHz | 123.9 GHz | +5.1 % | 0.00 dB | 0.00 dB |
| eight_stages_low_z | tt | 31, 0 | 14.44 dB | 14.57 dB | 136.4 GHz | 136.7 GHz | -0.2 % | 1.93 dB | 1.74 dB |
| eight_stages_low_z | tt | 31, 31 | 15.73 dB | 15.81 dB | 122.4 GHz | 123.1 GHz | -0.5 % | 0.15 dB | 0.09 dB |
| eight_stages_low_z | slow_hot | 0, 0 | 13.13 dB | 13.24 dB | 100.3 GHz | 98.1 GHz | +2.3 % | 0.45 dB | 0.26 dB |
| eight_stages_low_z | slow_hot | 0, 31 | 14.23 dB | 14.31 dB | 87.2 GHz | 84.6 GHz | +3.1 % | 0.00 dB | 0.00 dB |
| eight_stages_low_z | slow_hot | 31, 0 | 13.13 dB | 13.25 dB | 97.3 GHz | 97.5 GHz | -0.2 % | 0.83 dB | 0.65 dB |
| eight_stages_low_z | slow_hot | 31, 31 | 14.24 dB | 14.32 dB | 85.8 GHz | 86.2 GHz | -0.5 % | 0.00 dB | 0.00 dB |
| eight_stages_low_z | fast_cold | 0, 0 | 15.70 dB | 15.85 dB | 203.6 GHz | 201.3 GHz | +1.2 % | 2.90 dB | 2.70 dB |
| eight_stages_low_z | fast_cold | 0, 31 | 17.16 dB | 17.26 dB | 188.4 GHz | 181.4 GHz | +3.9 % | 0.79 dB | 0.66 dB |
| eight_stages_low_z | fast_cold | 31, 0 | 15.70 dB | 15.85 dB | 188.7 GHz | 198.4 GHz | -4.9 % | 3.17 dB | 3.15 dB |
| eight_stages_low_z | fast_cold | 31, 31 | 17.16 dB | 17.26 dB | 178.4 GHz | 178.2 GHz | +0.1 % | 1.20 dB | 1.19 dB |
| five_stages | tt | 0, 0 | 10.99 dB | 11.12 dB | 174.4 GHz | 167.1 GHz | +4.4 % | 1.92 dB | 1.72 dB |
| five_stages | tt | 0, 31 | 12.33 dB | 12.42 dB | 157.9 GHz | 152.6 GHz | +3.5 % | 0.10 dB | 0.05 dB |
| five_stages | tt | 31, 0 | 10.99 dB | 11.13 dB | 164.7 GHz | 163.2 GHz | +0.9 % | 2.29 dB | 2.15 dB |
| five_stages | tt | 31, 31 | 12.33 dB | 12.42 dB | 151.8 GHz | 150.8 GHz | +0.7 % | 0.56 dB | 0.51 dB |
| five_stages | slow_hot | 0, 0 | 9.76 dB | 9.88 dB | 126.8 GHz | 122.8 GHz | +3.3 % | 0.72 dB | 0.54 dB |
| five_stages | slow_hot | 0, 31 | 10.92 dB | 11.00 dB | 110.1 GHz | 105.9 GHz | +4.0 % | 0.00 dB | 0.00 dB |
| five_stages | slow_hot | 31, 0 | 9.76 dB | 9.88 dB | 122.1 GHz | 121.4 GHz | +0.5 % | 1.10 dB | 0.90 dB |
| five_stages | slow_hot | 31, 31 | 10.92 dB | 11.00 dB | 106.6 GHz | 106.6 GHz | +0.0 % | 0.01 dB | 0.01 dB |
| five_stages | fast_cold | 0, 0 | 12.20 dB | 12.36 dB | 221.0 GHz | 219.4 GHz | +0.7 % | 3.85 dB | 3.63 dB |
| five_stages | fast_cold | 0, 31 | 13.71 dB | 13.81 dB | 220.7 GHz | 204.5 GHz | +7.9 % | 2.03 dB | 1.73 dB |
| five_stages | fast_cold | 31, 0 | 12.21 dB | 12.36 dB | 219.7 GHz | 217.6 GHz | +1.0 % | 3.76 dB | 3.73 dB |
| five_stages | fast_cold | 31, 31 | 13.71 dB | 13.82 dB | 203.4 GHz | 201.9 GHz | +0.7 % | 1.85 dB | 1.92 dB |
| four_stages | tt | 0, 0 | 10.24 dB | 10.37 dB | 161.1 GHz | 159.6 GHz | +0.9 % | 3.15 dB | 2.88 dB |
| four_stages | tt | 0, 31 | 11.62 dB | 11.71 dB | 159.9 GHz | 158.3 GHz | +1.0 % | 1.48 dB | 1.17 dB |
| four_stages | tt | 31, 0 | 10.24 dB | 10.37 dB | 160.1 GHz | 158.6 GHz | +0.9 % | 3.18 dB | 3.04 dB |
| four_stages | tt | 31, 31 | 11.63 dB | 11.71 dB | 158.1 GHz | 157.1 GHz | +0.6 % | 1.37 dB | 1.33 dB |
| four_stages | slow_hot | 0, 0 | 9.01 dB | 9.14 dB | 132.6 GHz | 130.0 GHz | +2.0 % | 1.40 dB | 1.22 dB |
| four_stages | slow_hot | 0, 31 | 10.22 dB | 10.30 dB | 126.5 GHz | 123.3 GHz | +2.6 % | 0.00 dB | 0.00 dB |
| four_stages | slow_hot | 31, 0 | 9.02 dB | 9.14 dB | 129.8 GHz | 128.8 GHz | +0.8 % | 1.73 dB | 1.59 dB |
| four_stages | slow_hot | 31, 31 | 10.22 dB | 10.30 dB | 122.6 GHz | 122.0 GHz | +0.5 % | 0.18 dB | 0.17 dB |
| four_stages | fast_cold | 0, 0 | 11.43 dB | 11.59 dB | 169.2 GHz | 168.2 GHz | +0.6 % | 24.92 dB | 9.92 dB |
| four_stages | fast_cold | 0, 31 | 12.98 dB | 13.09 dB | 168.0 GHz | 167.3 GHz | +0.4 % | 15.23 dB | 6.95 dB |
| four_stages | fast_cold | 31, 0 | 11.43 dB | 11.59 dB | 168.4 GHz | 167.3 GHz | +0.7 % | 12.39 dB | 14.99 dB |
| four_stages | fast_cold | 31, 31 | 12.99 dB | 13.09 dB | 167.0 GHz | 166.2 GHz | +0.5 % | 11.17 dB | 10.67 dB |
| seven_stages | tt | 0, 0 | 14.64 dB | 14.77 dB | 136.0 GHz | 133.4 GHz | +1.9 % | 1.54 dB | 1.33 dB |
| seven_stages | tt | 0, 31 | 15.89 dB | 15.98 dB | 127.7 GHz | 124.5 GHz | +2.6 % | 0.00 dB | 0.00 dB |
| seven_stages | tt | 31, 0 | 14.65 dB | 14.77 dB | 131.4 GHz | 131.5 GHz | -0.1 % | 1.98 dB | 1.80 dB |
| seven_stages | tt | 31, 31 | 15.89 dB | 15.98 dB | 122.4 GHz | 122.8 GHz | -0.4 % | 0.25 dB | 0.19 dB |
| seven_stages | slow_hot | 0, 0 | 13.32 dB | 13.44 dB | 97.5 GHz | 95.5 GHz | +2.1 % | 0.53 dB | 0.34 dB |
| seven_stages | slow_hot | 0, 31 | 14.39 dB | 14.47 dB | 86.4 GHz | 84.2 GHz | +2.7 % | 0.00 dB | 0.00 dB |
| seven_stages | slow_hot | 31, 0 | 13.33 dB | 13.44 dB | 94.8 GHz | 94.9 GHz | -0.1 % | 0.90 dB | 0.72 dB |
| seven_stages | slow_hot | 31, 31 | 14.39 dB | 14.47 dB | 84.9 GHz | 85.3 GHz | -0.4 % | 0.00 dB | 0.00 dB |
| seven_stages | fast_cold | 0, 0 | 15.93 dB | 16.08 dB | 185.7 GHz | 185.0 GHz | +0.4 % | 3.31 dB | 4.96 dB |
| seven_stages | fast_cold | 0, 31 | 17.35 dB | 17.45 dB | 184.6 GHz | 168.4 GHz | +9.6 % | 1.67 dB | 1.53 dB |
| seven_stages | fast_cold | 31, 0 | 15.93 dB | 16.08 dB | 183.1 GHz | 183.5 GHz | -0.2 % | 3.45 dB | 3.42 dB |
| seven_stages | fast_cold | 31, 31 | 17.35 dB | 17.45 dB | 165.5 GHz | 166.6 GHz | -0.7 % | 1.48 dB | 1.47 dB |
