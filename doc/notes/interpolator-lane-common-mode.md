# Interpolator in the lane

In the first chain deck the window phase of mux A did not move, and the phase converter behind
interpolator A stayed high at every code. In the lane the interpolator's inputs come from the divider,
whose outputs swing from 0.21 V to 0.61 V at the typical corner (common mode about 0.41 V). The block's
own bench had fed it from trapezoid sources at a higher common mode. Inside the lane the mixer output
oi sat with 0.15 V of offset against 0.1 V of swing, so the converter never crossed.

The cause was the start of the lane run from 0 V, not the divider's levels as such. The filter
nodes charged through pass gates that conduct weakly at the divider's low level, and the
reference settled apart from them. The block now filters only the differential phase and
compares every pair differentially. In the chain deck at the typical corner (vtune = 0.15 V)
the converter behind interpolator A now switches rail to rail at codes 0, 40, 80 and 120 with
51 % duty. The cause and the fix are in the note "Interpolator: output offset behind the real
divider".
