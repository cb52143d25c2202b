# Tank tuning in the block benches

Each block bench that runs the tank sets vtune for 8 GHz with one search (benches/tuning.py). The
search measures both ends of the vtune range first and fails when 8 GHz lies outside them, then
steps inside the bracket and returns the measured point nearest the target. It fails when that
point lies more than 0.5 % off. Before this, the searches returned an end of the range or an untried
last guess, and the retimer bench ran at a fixed vtune of 0.1 V.

A tuning run must carry the bench's own loads. In the first blocks run at the typical corner with
the shared search, the divider's short tuning deck landed within 0.0001 % of 8 GHz at 0.112 V, while
the divider deck itself ran its tank at 7.940 GHz (-0.74 %) at that vtune. Its interpolators, launch
flops and capture loads hang on the divider outputs and pull the tank through the divider. The
tuning deck has none of them, and a divider run costs about nine times a tuning run.

We therefore tune the divider bench in two stages. The short deck is tuned first, the divider deck is
run there, and the short deck is tuned again for the target less the offset the divider deck showed,
reusing its earlier points. The divider figures are those of the last divider run, and the check
against 0.5 % is made on the divider deck's own tank frequency. The retimer bench is tuned on short
runs of its own netlist with its data running, and its whole 24 ns run is checked against 0.5 % too.
