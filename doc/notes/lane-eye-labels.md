# Far-end eye labelled by the bits sent

The far-end eye labelled each UI one or zero by its own sign at the window centre, so at that
phase the opening could never be negative. A zero sent that landed at +5 mV, with the ones at
+100 mV and the other zeros at -65 mV, counted as a one and read as a 70 mV eye. The model's
eye in the agreement was folded the same way, so the two figures agreed on a wrong eye.

Each UI of the eye is now labelled by the bit sent in it. The bits are decided first, at the
phase of the fold on the received signs, since no other labels exist before the comparison.
The comparison's latency then names the bit sent behind each decision, and the fold takes that
label for the window that holds the decision. The model's and the transistor eye in the model
agreement are folded with the same labels, and UIs without a bit sent are left out.

The opening at a phase is the lowest one less the highest zero while the threshold lies between
them. Where a bit lies on the wrong side of the threshold the eye is closed, and the opening is
the distance of the worst such bit past the threshold, negative. The example above now reads
-5 mV, and the measurement tests hold it. On the received signs, as before, the threshold always
lies between the levels at the window centre, so only phases away from the centre can change.

| figure (slow corner) | received signs | bits sent |
|---|---|---|
| far-end eye height | 175.2 mV | 175.2 mV |
| far-end eye width | 0.930 UI | 0.914 UI |
| model eye height | 178.8 mV | 178.8 mV |
| model height error | 1.28 % | 1.28 % |

Both columns are from the waveforms of one lane run at the slow corner on the fast ngspice
build, evaluated by the old and the new code. The height is unchanged because no bit was
crossed. The width lost two of the 128 phases near the eye's edges, where the ones still cleared
the zeros but the threshold no longer lay between them. The fold on the received signs loses
the same two phases under the new opening, so the labels themselves changed nothing here.
