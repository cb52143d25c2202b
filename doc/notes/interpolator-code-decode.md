# Interpolator code decode

Each interpolator takes its code as 33 lines, the two quadrant bits (quad1, quad0) and a 31-line thermometer of the step, in which s_j is high while j is below the step. The logic keeps one 7-bit code a stream, with the quadrant in bits 6:5 and the step in bits 4:0. Nothing in the logic turned the code into the lines, and every bench drove the lines from sources built by the benches' code model. We added a registered decoder for each stream and brought the lines out of lane_logic.

## Design

The module interpolator_decode takes one code and holds its 33 lines in flip-flops on the logic clock. lane_logic has one decoder for each stream, reset by the released reset like the rest of the logic.

| port | width | direction | use |
|---|---|---|---|
| quad_a, quad_b | 2 each | out | quadrant lines, quad1 in [1] and quad0 in [0] |
| steps_a, steps_b | 31 each | out | step lines, s0 in [0] to s30 in [30] |

- The lines are registered, so all 33 change on the same clock edge and no decoding glitch reaches an interpolator. A glitch on a step line would pull the phase for that moment.
- The lines follow the code one clock (500 ps) later. The training loop drops the first eight samples after every code change, which is 8 ns, so the extra cycle does not reach the votes.
- In reset the lines hold the decode of the reset code (92 for A, 108 for B), so they do not move when reset is released. The reset code of A is written in lane_logic as well as in the register block, and the two must agree. The datapath bench compares the lines with the code during reset, so a difference fails it.
- code_a and code_b are still outputs, for the register readback and the benches.
- The training step counters inside lane_logic are now named step_count_a and step_count_b, since steps_a and steps_b are the lines. The STEPS register reads the same counters as before.
- The lane cosimulation wrapper leaves the lines open. Its port list is fixed by the lane deck, which still drives the interpolators from sources.

## Verification

| bench | checks | result |
|---|---|---|
| decoder bench (tb_interpolator_decode) | all 128 codes in a scrambled order, lines held before the clock edge and changed after it, reset, reset release and a second reset | 128 cases, 0 failures |
| code model | every code's lines from the decoder bench against the benches' model of the register outputs | 0 mismatches |
| datapath bench (tb_lane_logic) | both streams' lines against the codes of one clock earlier, from reset through six code writes a stream | 0 line mismatches |
| reset test (tb_reset) | the 66 new output bits among the outputs checked for unknowns | 0 unknown outputs |

The decoder bench writes each code's lines to a text file, and the logic bench reads it back and compares it with the code model. A short, repeated or garbled file stops the logic bench. The decoder bench's failures and the model mismatches are added to the logic bench's failures, and the bench prints them as decoder_failures and decoder_model_mismatches beside decoder_cases. Every figure that it printed before is still printed, with the same 25 training cases. The logic bench passed with 0 failures in 41 s, and the test suite (python3 -m pytest -q tests) passed 585 tests in 2 min 47 s.

To see that the benches catch a wrong decoder, we ran them on altered copies of the RTL.

| change | bench | failures |
|---|---|---|
| lines decoded without flip-flops | decoder bench | 132 |
| thermometer one step long | decoder bench | 253 |
| reset lines one step off | decoder bench | 4 |
| quadrant bits swapped | decoder bench | 127 |
| reset code of A in lane_logic set to 93 | datapath bench | 12 line mismatches |
| step lines of A reversed | datapath bench | 1141 line mismatches |

## Synthesis

Yosys (read_slang, generic synth, top lane_logic) gives the following.

| logic | cells | flip-flops |
|---|---|---|
| without the decoders | 4295 | 586 |
| with the decoders | 4484 | 652 |

The 66 new flip-flops are the lines, 43 of them set in reset. The two thermometers add 123 gates.
