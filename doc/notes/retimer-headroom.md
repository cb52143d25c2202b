# Retimer tail headroom

The first retimer stacked an lvt input pair of 24 fins, an lvt clock pair of 32 fins and an lvt tail of 80 fins. With the clock at vdd and the input at CML levels, the input pair needed 0.52 V of gate drive, which left the clock node at 0.18 V and only 0.07 V across the tail. The tail sat in triode and carried 0.53 mA at typical and 0.36 mA at the slow corner, against the 0.9 mA that its mirror ratio sets. The swing came to 0.19 V at typical.

We widened the input pair to 64 fins so that it runs at a lower gate drive, and moved the clock pair to 64 slvt fins, which drop about 80 mV at the tank peak. The tail now has about 0.1 V across it and carries 0.85 mA at typical. It is still not fully saturated, so we raised the loads to 470 ohm to keep the swing above 0.3 V at the slow corner. The input pair stays lvt because an slvt pair let 50 uA through its off side and cost 30 mV of swing.
