# Vote scan reach and solver reruns

The vote scan at the trained codes steps A and B through the trained code and two codes either
side (SCAN_REACH), five codes where it took nine. The scan rows hold the captured sign change
within one code of the trained code, so two codes either side are enough to see it and to tell a
flip one code out. Where the votes keep one sign over the scan, the flip error is printed as
SCAN_REACH + 1, which is 3.

A chain deck that stops with a time step too small on KLU runs again on Sparse 1.3 (the note on
the chain deck solver). The reruns were recorded only on stderr. The chain step prints their
count as chain_sparse_reruns and the vote scan as chain_scan_sparse_reruns.

The chain step no longer tunes its own tank when chain_vtune_v is missing. It reads the tuning
step's figure and fails without it, before any deck runs.
