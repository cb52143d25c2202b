# Edge-sample capture

Each edge sampler is captured by its own kit flip-flop (DFFHQNx1) on a 4 GHz edge from the divider's first stage, and a second kit flip-flop on ck90, the logic's clock, hands the sample to the logic. The lane's ports vote_a and vote_b are the outputs of the hand-over flops.

## Capture clocks

Sampler A decides on the rising edge of ckn. The first-stage slave h crosses within a few picoseconds of that edge, inside A's output transition, so A is captured on the first-stage master m1, which changes a quarter tank period later, after the rising edge of ckp. m1 clocks the second stage, so it is brought out through its own CML buffer inside the divider (m_p, m_n), and only the buffer loads it. The buffer is an 8-fin slvt pair on a tail of two reference currents into 4.4 kohm loads (4 kohm until the divider's third output-swing attempt was adopted, note on the divider output swing). Its swing is counted in the divider bench's swing row.

Sampler B decides on the rising edge of ckp and is captured on h. Its converter takes h inverted and one kit inverter follows it, so B's edge is the same crossing of h as without them, about 10 ps later. Without the inverter B's setup was 39 ps against a hold of 71 ps at the slow corner.

| net | from | to |
|---|---|---|
| m_p, m_n | divider master buffer | cml_to_cmos |
| capture_clock_a | cml_to_cmos on m | capture flop A |
| capture_clock_b | cml_to_cmos on h inverted, then INVx1 | capture flop B |
| captured_a_n, captured_b_n | capture flop QN | hand-over flop D |
| vote_a, vote_b | hand-over flop QN on ck90 | lane ports |

The capture flop holds its sample inverted and the hand-over flop inverts it back, so a vote reads 1 where the mux output was positive at the sampler's decision. Each capture flop takes every second decision of its sampler, and the hand-over flop every second capture, so one decision in four reaches the logic. The training rotation places the step's rising boundary on that decision.

## Timing

Setup and hold are taken from the chain deck, as the time from each change of the sampler output to the next capture edge and from the last capture edge to the change, the least over the chain's codes across the flip. The codes nearest the flip give the slowest sampler decisions. The hand-over flop is timed the same way against ck90.

| corner | A setup | A hold | B setup | B hold | hand-over A setup, hold | hand-over B setup, hold |
|---|---|---|---|---|---|---|
| typical | 54.8 ps | 62.0 ps | 55.1 ps | 60.8 ps | 138, 110 ps | 73, 175 ps |
| slow | 49.7 ps | 64.0 ps | 47.9 ps | 61.5 ps | 132, 116 ps | 65, 183 ps |

The sampler output changes a median 29 ps after its clock crossing at the typical corner and 38 ps at the slow corner, and the capture edges come 87 to 89 ps and 93 to 95 ps after the crossing. Each flop's output follows its clock by 48 to 51 ps at the typical corner and 66 to 70 ps at the slow corner.

## Divider with the buffer

The divider bench loads the master buffer and h as the lane does, each with its converter and a capture flop, and counts the buffer's swing in its swing row. The buffer adds 0.1 mA at the typical corner.

| corner | swing, least output | buffer swing | quadrature error | divider current |
|---|---|---|---|---|
| slow | 0.302 V (Q) | 0.325 V | 0.38 ps | 1.58 mA |
| typical | 0.377 V (buffer) | 0.377 V | 0.40 ps | 2.05 mA |
| fast | 0.423 V (buffer) | 0.423 V | 0.43 ps | 2.65 mA |

Without the buffer and its loads the slow corner gave 0.303 V and 0.37 ps, with its tank at 7.96 GHz rather than 8.00 GHz. The slow corner's least swing is that of the I and Q buffers, as before, and stays 2 mV above the 0.3 V budget.
