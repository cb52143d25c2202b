# Lane with a 1 % frequency error

The lane's data are timed by its own divider, so a tank that runs off frequency should only change the
bit rate. To check it we set vtune for a tank 1 % fast (8.08 GHz) from the tank bench at the lane's own
wire loads and ran the whole lane bench at the typical corner (`make lane-vtune-offset`, on a clean
clone of commit b9933ac).

| figure | vtune for 8.00 GHz | vtune for 8.08 GHz |
|---|---|---|
| vtune | 0.152 V | 0.168 V |
| bit rate from the tank's crossings | 15.98 Gb/s | 16.14 Gb/s |
| interpolator code A (chain deck) | 81 | 114 |
| PRBS7 errors | 0 in 1028 bits | 0 in 1037 bits |
| far-end eye height and width | 230 mV, 0.93 UI | 228 mV, 0.93 UI |
| energy | 1.05 pJ/bit | 1.05 pJ/bit |

The chain deck found a different lock alias at the higher rate, 33 codes from the first, which is one
tank period of phase plus one code, and the lane kept its bit order. The make target ends with a
non-zero status because `signoff sim` also reports the rows that this stage cannot measure (the model's
agreement), and that is expected.
