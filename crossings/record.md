# Crossings record

This file is written by crossings/crossings.py, which `make crossings` runs. Run the target again rather than editing it.

Every figure comes from the schematic (the five xschem cells with estimated wire loads, no layout). Each crossing was trimmed first by `signoff sim crossings/chipnotchmixer.toml trim --corner CROSSING --at temp=27 --samples 0`, and its notch and conversion benches were then run by `signoff sim crossings/chipnotchmixer.toml BENCH --corner CROSSING --samples 0`. The runs took 254 s of CPU.

## Crossings and their codes

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |
|---|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typ | 0101 | -34.15 dB |
| ss_hot_typrc | ss | 1.62 V | 105 C | typ | 0101 | -34.15 dB |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | 0010 | -25.50 dB |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low | 0010 | -26.66 dB |
| ff_hot_highrc | ff | 1.98 V | 105 C | high | 1100 | -17.76 dB |

## Rows

| Row | Limit | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| function_typ | at least 8 dB | 16.652, not judged | 15.449, not judged | 9.4267, not judged | 11.289, not judged | 16.439, not judged |
| image_rejection | at least 20 dB | 41.584, met | 50.984, met | 32.88, met | 33.873, met | 35.379, met |
| image_rejection_mismatch | at least 20 dB | 41.584, not judged | 50.984, not judged | 32.88, not judged | 33.873, not judged | 35.379, not judged |
| conversion_gain | at least 8 dB | 16.652, met | 15.449, met | 9.4267, met | 11.289, met | 16.439, met |
| notch | at most 25 MHz | 7.5, met | 4, met | 19.5, met | 21, met | 11.5, met |
| power | at most 22 mW | 11.389, not judged | 12.04, not judged | 11.746, not judged | 11.716, not judged | 17.107, not judged |
| quad_current | 1.7 to 2.3 mA | 1.9293, met | 2.0653, met | 1.9585, met | 1.9585, met | 2.5874, missed |
| bank_switch_level | at most 0.1 V | 0.0047, met | 0.0056, met | 0.0024, met | 0.0019, met | 0.0122, met |
| settling | at most 10 mV | 4.2898, met | 4.6944, met | 3.2773, met | 5.7575, met | 1.7831, met |
| settling_b | at most 10 mV | 3.1605, met | 3.379, met | 2.1302, met | 4.545, met | 0.5714, met |
| notch_headroom | at least 0.35 V | 0.48881, met | 0.54145, met | 0.51438, met | 0.48151, met | 0.65581, met |

## Misses

- quad_current at ff_hot_highrc: 2.5874 mA against 1.7 to 2.3 mA

## Rows not judged at the crossings

- function_typ: held at tt only
- image_rejection_mismatch: mismatch samples, not run at the crossings
- power: held at tt only

## Figures

| Bench | Figure | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| trim | code | 5 | 5 | 2 | 2 | 12 |
| trim | residual_db | -34.15 | -34.15 | -25.5 | -26.66 | -17.76 |
| notch | b_stopped_v | 0.48881 | 0.54145 | 0.51438 | 0.48151 | 0.65581 |
| notch | fnull | 1.4675e+09 | 1.471e+09 | 1.4945e+09 | 1.496e+09 | 1.4635e+09 |
| notch | fnull_mhz | 1467.5 | 1471 | 1494.5 | 1496 | 1463.5 |
| notch | offset_mhz | 7.5 | 4 | 19.5 | 21 | 11.5 |
| conversion | psupply | 0.011389 | 0.01204 | 0.011746 | 0.011716 | 0.017107 |
| conversion | bp | 0.77123 | 0.81239 | 0.74861 | 0.74489 | 0.89897 |
| conversion | power_mw | 11.389 | 12.04 | 11.746 | 11.716 | 17.107 |
| conversion | iquad | 0.0038586 | 0.0041306 | 0.003917 | 0.003917 | 0.0051748 |
| conversion | quad_ma | 1.9293 | 2.0653 | 1.9585 | 1.9585 | 2.5874 |
| conversion | b_running_v | 0.77123 | 0.81239 | 0.74861 | 0.74489 | 0.89897 |
| conversion | gain_db | 16.652 | 15.449 | 9.4267 | 11.289 | 16.439 |
| conversion | image_gain_db | -28.172 | -39.042 | -26.268 | -25.321 | -22.783 |
| conversion | ir_db | 41.584 | 50.984 | 32.88 | 33.873 | 35.379 |
| conversion | settle_gate_mv | 4.2898 | 4.6944 | 3.2773 | 5.7575 | 1.7831 |
| conversion | settle_b_mv | 3.1605 | 3.379 | 2.1302 | 4.545 | 0.5714 |
| conversion | bank_switch_v | 0.0047 | 0.0056 | 0.0024 | 0.0019 | 0.0122 |
