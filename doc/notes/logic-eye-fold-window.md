# Eye folding window

The far-end eye is folded on the UIs between consecutive crossings of ckp - ckn in either direction, and each UI is labelled one or zero by its sample at a reference phase. The fold must start where no bit changes, or a window would hold the end of one bit and the start of the next.

The first version started the window at the phase of the lowest mean distance from the threshold and labelled each UI at the phase of the highest. With alternating edge timing (every second boundary 6.25 ps early, the others 6.25 ps late, as an even-odd error gives) the mean distance has two dips 12.5 ps apart and a full-height peak between them. The labels were then taken between the early and the late transitions, where half the UIs already showed the next bit, and the width came out at 0.20 UI instead of 0.80 UI.

The window is now centred on the widest span of phase that no data crossing enters, and the UIs are labelled at its centre. With the alternating timing that span runs from the late transitions to the early ones one UI on, and the test case with 6.25 ps of alternating offset gives 0.80 UI. The same test stays in the measurement tests.
