# Decision phase of the far-end eye

The far-end eye takes its best phase where the inner opening is largest. On an eye with a flat top,
every phase of the top has the same opening, and the first of them was taken, at the left edge of
the top. A synthetic lane with 0.3 UI edges and 0.12 UI of edge jitter was decided 0.22 UI before
its eye centre, and the lane test did not see it, because its edges had no width.

The fold now takes the middle of the run of phases that share the largest opening (within 1 uV).
On a peaked eye nothing changes. The lane evaluation prints the decision phase
(far_decision_phase_ui), and its test uses finite, jittered edges, so that a decision 0.45 UI off
the centre gives bit errors and a wrong phase.

The eye is folded, and the bits decided, on a fixed-rate clock fitted by least squares to the tank's
crossings after settling. The fold on the tank's own crossings (far_eye_width_tank_ui) and the
tank's peak-to-peak and rms timing error against the fitted clock are printed beside it. A timing
wander shared by tank and data opens the tank fold and closes the fixed-rate one: with a 20 ps
cosine wander the test reads about 1.0 UI on the tank and 0.36 UI on the fixed-rate clock.
