# Supply start marker and the line after it

The driver's tuning step of the blocks bench at the slow corner stopped at once on commit 489c626, with ngspice reporting a missing control block and `.ic v(.controlvbn)=0.450282` in its deck. The even-odd decks are built by joining the netlist part of benches/even_odd.cir with a control block of their own, so the bare start marker (`*@ supply_start`, no prefix) was followed directly by `.control`. The marker's pattern allowed any white space after the word, a line end included, so it took `.control` as the instance prefix and swallowed the line.

The pattern now allows only blanks and tabs around the prefix, so a marker never reaches into the next line. A test in tests/test_simulate.py runs a bare marker followed by `.control` and expects the control line to stay as it was.
