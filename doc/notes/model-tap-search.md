# Tap search and the pulse deck's timing

The model step simulated the pad pulse at all 16 tap codes, the longest step on the path of the statistical eye. It now simulates codes 0, 5, 10 and 15, estimates the other codes' eyes from pulses interpolated linearly in code, and simulates the best estimate and the neighbours of the best simulated code until that code is better than both of its neighbours. The tap DAC compresses towards its top codes (note on driver tap step linearity), so an interpolated pulse only points the search and is never chosen.

The runs below used the faster ngspice build on corner files written by the sign-off, with the driver timing and retimer levels steps run first at each corner.

| corner | codes simulated | tap code | stat_eye_width_ui | stat_eye_height_mv | model_unit_interval_ps |
|---|---|---|---|---|---|
| ss | 0 5 10 14 15 | 15 | 0.778 | 147.9 | 62.32 |
| tt | 0 5 10 14 15 | 15 | 0.795 | 196.9 | 62.24 |
| ff | 0 5 10 12 13 14 15 | 13 | 0.804 | 238.3 | 62.20 |

At the slow corner the step of commit 056ed80, which simulated all 16 codes, also chose code 15, with 0.776 UI and 148.5 mV. Run alone on the same corner files and inputs, it spent 175 CPU seconds in ngspice and 38 s in Python, where the search spent 110 to 125 s in ngspice (two runs) and 43 to 49 s in Python, with 10 ngspice runs in place of 21. The Python time grows a little, because the twelve estimated eyes and the exact ones together outnumber the 16 eyes of before. With the pads written as 1.5 pF (the planted pad capacitance fault) every eye is closed, the search simulates codes 0, 1, 5, 10 and 15, and stat_eye_width_ui is 0 at the slow corner.

## Unit interval

The model's UI is half the tank period that the pulse deck's timing runs measure at the corner. At the driver step's vtune the pulse deck's tank runs at 124.64 ps at the slow corner, 124.49 ps at typical and 124.40 ps at the fast corner, so the UI is 62.32, 62.24 and 62.20 ps, not the nominal 62.5 ps. The driver step tunes on the even-odd deck, whose data are static, and the pulse deck's data activity moves the free-running tank by 0.3 to 0.5 %. The lane tunes its own tank, so the model's UI stands for the pulse deck, not for the lane.

## Data skew

The pulse deck's timing runs are made at tap code 0. The tap's clock devices load the tank, and at the slow corner its period grows from 124.63 ps at code 0 to 124.87, 124.97 and 125.05 ps at codes 5, 10 and 15. The tank's crossing at the pulsed bit then comes 2.1, 3.0 and 3.6 ps after the phase that the data were placed from, so the data arrive that much early. The worst run came to 3.6 ps at the slow corner, 4.0 ps at typical and 4.1 ps at the fast corner, and the swing deck, which runs at code 0, moved by under 0.01 ps.

Each data edge sits mid-way through the other stream's half period, and its 17 ps ramp stays 22.75 ps clear of both crossings. A skew of 6 ps (about 0.1 UI) leaves it 16.75 ps clear, and past that the run no longer shows the lane's timing. The swing and model steps stop where a run passes 6 ps, and print the worst run's skew as data_skew_ps and model_data_skew_ps.
