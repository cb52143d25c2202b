# Retimer hold

With 24 lvt fins in the cross-coupled pair, the latch did not hold. In a DC check with ckb at vdd it held only 0.2 V at typical and fell to a balanced state at the slow corner. In transient the output sagged to about 0.15 V during every hold phase. The pair ran at high current density, so its transconductance times the 470 ohm load was close to one.

We moved the pair to 64 slvt fins, which run in moderate inversion at the same current. The DC check then holds 0.42 V at typical and 0.36 V at the slow corner, and in transient the held output stays at the transparent level.
