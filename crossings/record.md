# Crossings record

This file is written by crossings/crossings.py, which `make crossings` runs. Run the target again rather than editing it.

Every figure comes from the schematic (the five xschem cells with estimated wire loads, no layout). Each crossing was trimmed first by `signoff sim crossings/chipnotchmixer.toml trim --corner CROSSING --at temp=27 --samples 0`, and its notch and conversion benches were then run by `signoff sim crossings/chipnotchmixer.toml BENCH --corner CROSSING --samples 0`. The runs took 277 s of CPU.

## Crossings and their codes

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |
|---|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typ | 0100 | -26.78 dB |
| ss_hot_typrc | ss | 1.62 V | 105 C | typ | 0100 | -26.78 dB |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | 0010 | -25.80 dB |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low | 0010 | -25.71 dB |
| ff_hot_highrc | ff | 1.98 V | 105 C | high | 1001 | -29.02 dB |

## Rows

| Row | Limit | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| function_typ | at least 8 dB | 17.675, not judged | 16.37, not judged | 11.068, not judged | 11.881, not judged | 18.2, not judged |
| image_rejection | at least 20 dB | 45.665, met | 36.981, met | 34.598, met | 34.322, met | 42.274, met |
| image_rejection_mismatch | at least 20 dB | 45.665, not judged | 36.981, not judged | 34.598, not judged | 34.322, not judged | 42.274, not judged |
| conversion_gain | at least 8 dB | 17.675, met | 16.37, met | 11.068, met | 11.881, met | 18.2, met |
| notch | at most 25 MHz | 10, met | 15.5, met | 16, met | 15.5, met | 2, met |
| power | at most 22 mW | 11.02, not judged | 11.715, not judged | 11.31, not judged | 11.406, not judged | 14.995, not judged |
| quad_current | 1.7 to 2.3 mA | 1.9448, met | 2.1012, met | 1.9634, met | 2.0008, met | 2.2017, met |
| bank_switch_level | at most 0.1 V | 0.0221, met | 0.0243, met | 0.0142, met | 0.0121, met | 0.0448, met |
| settling | at most 10 mV | 4.273, met | 4.6735, met | 5.1426, met | 5.789, met | 3.3141, met |
| settling_b | at most 10 mV | 2.5168, met | 2.6174, met | 3.0657, met | 4.0077, met | 0.6509, met |
| notch_headroom | at least 0.35 V | 0.43212, met | 0.47926, met | 0.44194, met | 0.42653, met | 0.57882, met |

## Misses

No row is missed at any crossing.

## Rows not judged at the crossings

- function_typ: held at tt only
- image_rejection_mismatch: mismatch samples, not run at the crossings
- power: held at tt only

## Figures

| Bench | Figure | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| trim | code | 4 | 4 | 2 | 2 | 9 |
| trim | residual_db | -26.78 | -26.78 | -25.8 | -25.71 | -29.02 |
| notch | b_stopped_v | 0.43212 | 0.47926 | 0.44194 | 0.42653 | 0.57882 |
| notch | fnull | 1.465e+09 | 1.4595e+09 | 1.459e+09 | 1.4595e+09 | 1.473e+09 |
| notch | fnull_mhz | 1465 | 1459.5 | 1459 | 1459.5 | 1473 |
| notch | offset_mhz | 10 | 15.5 | 16 | 15.5 | 2 |
| conversion | psupply | 0.01102 | 0.011715 | 0.01131 | 0.011406 | 0.014995 |
| conversion | bp | 0.71341 | 0.74813 | 0.69691 | 0.68737 | 0.85164 |
| conversion | power_mw | 11.02 | 11.715 | 11.31 | 11.406 | 14.995 |
| conversion | iquad | 0.0038897 | 0.0042023 | 0.0039268 | 0.0040015 | 0.0044034 |
| conversion | quad_ma | 1.9448 | 2.1012 | 1.9634 | 2.0008 | 2.2017 |
| conversion | b_running_v | 0.71341 | 0.74813 | 0.69691 | 0.68737 | 0.85164 |
| conversion | gain_db | 17.675 | 16.37 | 11.068 | 11.881 | 18.2 |
| conversion | image_gain_db | -30.898 | -23.862 | -26.045 | -24.966 | -27.642 |
| conversion | ir_db | 45.665 | 36.981 | 34.598 | 34.322 | 42.274 |
| conversion | settle_gate_mv | 4.273 | 4.6735 | 5.1426 | 5.789 | 3.3141 |
| conversion | settle_b_mv | 2.5168 | 2.6174 | 3.0657 | 4.0077 | 0.6509 |
| conversion | bank_switch_v | 0.0221 | 0.0243 | 0.0142 | 0.0121 | 0.0448 |
