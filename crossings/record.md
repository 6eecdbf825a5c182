# Crossings record

This file is written by crossings/crossings.py, which `make crossings` runs. Run the target again rather than editing it.

Every figure comes from the schematic (the five xschem cells with estimated wire loads, no layout). Each crossing was trimmed first by `signoff sim crossings/chipnotchmixer.toml trim --corner CROSSING --at temp=27 --samples 0`, and its notch and conversion benches were then run by `signoff sim crossings/chipnotchmixer.toml BENCH --corner CROSSING --samples 0`. The runs took 273 s of CPU.

## Crossings and their codes

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |
|---|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typ | 0100 | -26.04 dB |
| ss_hot_typrc | ss | 1.62 V | 105 C | typ | 0100 | -26.04 dB |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | 0010 | -24.21 dB |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low | 0010 | -25.59 dB |
| ff_hot_highrc | ff | 1.98 V | 105 C | high | 1001 | -26.08 dB |

## Rows

| Row | Limit | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| function_typ | at least 8 dB | 17.361, not judged | 16.373, not judged | 9.855, not judged | 11.921, not judged | 17.296, not judged |
| image_rejection | at least 20 dB | 44.119, met | 36.319, met | 32.889, met | 34.038, met | 40.423, met |
| image_rejection_mismatch | at least 20 dB | 44.119, not judged | 36.319, not judged | 32.889, not judged | 34.038, not judged | 40.423, not judged |
| conversion_gain | at least 8 dB | 17.361, met | 16.373, met | 9.855, met | 11.921, met | 17.296, met |
| notch | at most 25 MHz | 10, met | 15.5, met | 16, met | 15.5, met | 1.5, met |
| power | at most 22 mW | 10.985, not judged | 11.725, not judged | 11.096, not judged | 11.413, not judged | 16.056, not judged |
| quad_current | 1.7 to 2.3 mA | 1.934, met | 2.1045, met | 1.8976, met | 2.003, met | 2.468, missed |
| bank_switch_level | at most 0.1 V | 0.0219, met | 0.0242, met | 0.0129, met | 0.012, met | 0.039, met |
| settling | at most 10 mV | 4.1742, met | 4.6594, met | 3.1206, met | 5.776, met | 1.6039, met |
| settling_b | at most 10 mV | 2.4758, met | 2.6808, met | 1.5109, met | 4.0445, met | 0.3967, met |
| notch_headroom | at least 0.35 V | 0.43327, met | 0.47926, met | 0.465, met | 0.42654, met | 0.588, met |

## Misses

- quad_current at ff_hot_highrc: 2.468 mA against 1.7 to 2.3 mA

## Rows not judged at the crossings

- function_typ: held at tt only
- image_rejection_mismatch: mismatch samples, not run at the crossings
- power: held at tt only

## Figures

| Bench | Figure | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| trim | code | 4 | 4 | 2 | 2 | 9 |
| trim | residual_db | -26.04 | -26.04 | -24.21 | -25.59 | -26.08 |
| notch | b_stopped_v | 0.43327 | 0.47926 | 0.465 | 0.42654 | 0.588 |
| notch | fnull | 1.465e+09 | 1.4595e+09 | 1.459e+09 | 1.4595e+09 | 1.4735e+09 |
| notch | fnull_mhz | 1465 | 1459.5 | 1459 | 1459.5 | 1473.5 |
| notch | offset_mhz | 10 | 15.5 | 16 | 15.5 | 1.5 |
| conversion | psupply | 0.010985 | 0.011725 | 0.011096 | 0.011413 | 0.016056 |
| conversion | bp | 0.71344 | 0.74776 | 0.69823 | 0.68709 | 0.83284 |
| conversion | power_mw | 10.985 | 11.725 | 11.096 | 11.413 | 16.056 |
| conversion | iquad | 0.003868 | 0.0042089 | 0.0037951 | 0.004006 | 0.0049359 |
| conversion | quad_ma | 1.934 | 2.1045 | 1.8976 | 2.003 | 2.468 |
| conversion | b_running_v | 0.71344 | 0.74776 | 0.69823 | 0.68709 | 0.83284 |
| conversion | gain_db | 17.361 | 16.373 | 9.855 | 11.921 | 17.296 |
| conversion | image_gain_db | -29.757 | -23.242 | -25.711 | -24.694 | -26.763 |
| conversion | ir_db | 44.119 | 36.319 | 32.889 | 34.038 | 40.423 |
| conversion | settle_gate_mv | 4.1742 | 4.6594 | 3.1206 | 5.776 | 1.6039 |
| conversion | settle_b_mv | 2.4758 | 2.6808 | 1.5109 | 4.0445 | 0.3967 |
| conversion | bank_switch_v | 0.0219 | 0.0242 | 0.0129 | 0.012 | 0.039 |
