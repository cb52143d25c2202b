# Lane latency search

A short lane run at the typical corner (100 compared bits) reported 60 errors in 129 bits with an open
far-end eye of 151 mV. The far-end decisions, printed beside the recorded PRBS words, were the same
sequence seven bits later. The comparison searched only negative latencies, which holds when the PRBS
starts well before the first compared bit. In that short run the logic left reset at 1.5 ns and the
comparison started at 3.75 ns, so the far end still showed the zeros sent before the first word.

The search now covers every latency from the whole recorded sequence ahead of the first decision to
the last one that leaves the required count of bits. The same run then gave 0 errors in 122 bits.
