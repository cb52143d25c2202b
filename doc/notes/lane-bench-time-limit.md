# Lane bench and its time limit on a loaded machine

The lane bench sets minutes = 100, and signoff stops a bench at that much wall time. We ran the lane bench six times side by side for the wire study (`signoff sim signoff/codat.toml lane` at tt, ss and ff, with wire_tank doubled and with both wire parameters doubled, commit b2b3888). Other simulations shared the 8 cores, and the load average stayed between 9 and 16, so each run got 55 to 77 % of a core.

Every run finished its block steps (1930 to 2190 CPU seconds) and was stopped in its lane step at exactly 100 minutes, having given the lane about 30 of its 50 CPU minutes. signoff reported the lane rows as not measured and the blocks rows as measured. Nothing in the circuits or the benches failed.

We ran the lane step again on its own for each of the six runs (`studies/lane_step.py`), on the trained codes, tap code and vtune that the run had printed, with the same wire factors and the header, cell netlist and ngspice start-up file of the run's out folder. The wire study reads the block figures from the bench's log and the lane figures from the lane step's log.

- The lane bench needs about 5100 CPU seconds at one corner, so 100 minutes hold only while it gets 85 % of a core or more.
- The sign-off runs three lane corners and three blocks corners side by side on 8 cores, and stays within the limit when nothing else runs.
- `make wire-study` runs the lane step apart for any run whose log has no lane figures.
