# Driver benches on the lane-loaded tank

The even-odd, driver-swing and driver-pulse benches run the driver on the real tank, and the tank now carries the lane's own clock loads in all three: the divider with its bias, both retimers and both tap latches, and both edge samplers with the inverters behind them. Each block brings its own 2 fF x wire_tank tank wires, so the tank sees what it sees in the lane. The latches and samplers hold static data and drive nothing, because the driver still takes its data from CML-level sources behind 50 ohm. The pad pulse table keeps its format.

The capture converters and flops behind the divider's buffers are left out. At the slow corner they moved the tank by 0.002 % and doubled the run time of each deck. The driver bench compares the cells on ckp and ckn of each of its decks with those of the tank bench, port by port, and refuses to run when they differ.

vtune is found by the one tuning search on the loaded even-odd deck, at the lane's own tank wires (wire_tank = 1). The varactor then sits higher in its range than it did under the driver alone. The varactor's capacitance rises with the node voltage, and at a higher vtune it is lower at the crossing, where both nodes sit at the common mode. The loaded tank therefore crosses zero faster for the same peak.

## Results

The first set of figures is from the sign-off run of commit 4bbe56a, with the driver alone on the tank. The second is from the benches of commit 1c6667f, run as the driver step alone (bench_driver.run) with the corner header and cell netlist of that same sign-off run, so the blocks are unchanged. All figures are schematic.

| corner | tank loads | vtune (V) | slope at the crossing over A omega | tails only (ps) | even_odd_ps | even_odd_seeds_ps | pad_swing_vppd |
|---|---|---|---|---|---|---|---|
| tt | driver | 0.076 | 0.79 | 3.80 | 3.52 | 1.71 | 0.540 |
| tt | lane | 0.160 | 0.89 | 3.24 | 3.37 | 1.61 | 0.537 |
| ss | driver | 0.024 | 0.81 | 4.20 | 4.25 | 1.95 | 0.468 |
| ss | lane | 0.114 | 0.86 | 3.83 | 3.98 | 1.91 | 0.466 |
| ff | driver | 0.144 | 0.79 | 3.34 | 2.95 | 1.44 | 0.526 |
| ff | lane | 0.225 | 1.01 | 2.65 | 2.86 | 1.33 | 0.526 |

The even-odd row is still missed at the slow corner, 3.98 ps against at most 3 ps. The pad swing moves by under 1 %, because the tank peak that gates the tails moves by under 1 % too. The stated cases keep their 5 % imbalance (4.9 to 5.0 %) and their own tuning to within 0.02 % of 8 GHz at every corner. The imbalance capacitance that gives them falls from 52 to 38 fF at the slow corner and from 141 to 111 fF at the fast corner.

The driver step costs 490 CPU seconds at the slow corner on a lightly loaded machine and 735 to 750 s at the typical and fast corners on a busy one, against 120 to 145 s before. One run of a loaded deck takes about 15 s at the slow corner. The tap step's 18 runs of the pulse deck grow the same way.
