# Trim yield

Written with runs/yield.csv by `make yield` (benches/trim_yield.py --collect) from its run folders. Each sample is the extracted core with
its own fixed-seed mismatch at a trim twin at 27 C. The model is fitted to the sample's block simulations and
steps the 16 codes with the image injected, keeping the code with the least image at the IF, as `make trim`
does on the transistors. Image rejection and notch offset are the model's at that code. A sample meets when
it has at least 20 dB of image rejection and a notch within 25 MHz. A search that keeps code 0000
or 1111 has run out of range, and such a sample is listed as a miss of the trim even where it meets.

| Twin | Samples | Meet | Share | Image rejection (dB) | Notch offset (MHz) |
|---|---|---|---|---|---|
| tt | 30 | 30 | 100% | 36.8 to 38.0 | 3.4 to 4.8 |
| ss | 30 | 30 | 100% | 40.3 to 41.4 | 4.6 to 5.6 |
| ff | 30 | 30 | 100% | 38.9 to 43.0 | 15.8 to 18.9 |

## Misses

No sample missed.
