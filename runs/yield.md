# Trim yield

Written with runs/yield.csv by `make yield` (benches/trim_yield.py --collect) from its run folders. Each sample is the extracted core with
its own fixed-seed mismatch at a trim twin at 27 C. The model is fitted to the sample's block simulations and
steps the 16 codes with the image injected, keeping the code with the least image at the IF, as `make trim`
does on the transistors. Image rejection and notch offset are the model's at that code. A sample meets when
it has at least 20 dB of image rejection and a notch within 25 MHz, the limits of the
image_rejection and notch rows. A search that keeps code 0000
or 1111 has run out of range, and such a sample is listed as a miss of the trim even where it meets.

| Twin | Samples | Meet | Share | Image rejection (dB) | Notch offset (MHz) |
|---|---|---|---|---|---|
| tt | 30 | 30 | 100% | 38.1 to 40.0 | 1.7 to 3.0 |
| ss | 30 | 30 | 100% | 45.2 to 49.1 | 1.6 to 2.6 |
| ff | 30 | 30 | 100% | 35.0 to 36.4 | 4.9 to 6.7 |

## Misses

No sample missed.
