# Crossings record

This file is written by crossings/crossings.py, which `make crossings` runs. Run the target again rather than editing it.

Every figure comes from the extracted core (the drawn core as Magic extracts it, capacitance only, with the lumped coils). Each crossing was trimmed first by `signoff sim crossings/chipnotchmixer.toml trim --corner CROSSING --at temp=27 --samples 0`, and its notch and conversion benches were then run by `signoff sim crossings/chipnotchmixer.toml BENCH --corner CROSSING --samples 0`. The runs took 4026 s of CPU.

## Crossings and their codes

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |
|---|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typ | 0101 | -26.19 dB |
| ss_hot_typrc | ss | 1.62 V | 105 C | typ | 0101 | -26.19 dB |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | 0010 | -30.82 dB |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low | 0010 | -30.18 dB |
| ff_hot_highrc | ff | 1.98 V | 105 C | high | 1011 | -21.20 dB |

## Rows

| Row | Limit | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| function_typ | at least 8 dB | 18.207, not judged | 17.082, not judged | 12.438, not judged | 12.977, not judged | 18.849, not judged |
| image_rejection | at least 20 dB | 37.296, met | 45.43, met | 43.001, met | 42.508, met | 42.942, met |
| image_rejection_mismatch | at least 20 dB | 37.296, not judged | 45.43, not judged | 43.001, not judged | 42.508, not judged | 42.942, not judged |
| conversion_gain | at least 8 dB | 18.207, met | 17.082, met | 12.438, met | 12.977, met | 18.849, met |
| notch | at most 25 MHz | 3.5, met | 9.5, met | 20, met | 21.5, met | 3.5, met |
| power | at most 22 mW | 10.796, not judged | 11.534, not judged | 11.469, not judged | 11.223, not judged | 15.213, not judged |
| quad_current | 1.7 to 2.3 mA | 1.8767, met | 2.0465, met | 2.0098, met | 1.9454, met | 2.254, met |
| bank_switch_level | at most 0.1 V | 0.0249, met | 0.0272, met | 0.0167, met | 0.0145, met | 0.0478, met |
| settling | at most 10 mV | 4.2959, met | 4.6116, met | 5.0915, met | 5.7044, met | 3.2842, met |
| settling_b | at most 10 mV | 2.4616, met | 2.4183, met | 2.7938, met | 3.7295, met | 0.4888, met |
| notch_headroom | at least 0.35 V | 0.43212, met | 0.47908, met | 0.44148, met | 0.4263, met | 0.57815, met |

## Misses

No row is missed at any crossing.

## Rows not judged at the crossings

- function_typ: held at tt only
- image_rejection_mismatch: mismatch samples, not run at the crossings
- power: held at tt only

## Figures

| Bench | Figure | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| trim | code | 5 | 5 | 2 | 2 | 11 |
| trim | residual_db | -26.19 | -26.19 | -30.82 | -30.18 | -21.2 |
| notch | b_stopped_v | 0.43212 | 0.47908 | 0.44148 | 0.4263 | 0.57815 |
| notch | fnull | 1.4715e+09 | 1.4655e+09 | 1.455e+09 | 1.4535e+09 | 1.4715e+09 |
| notch | fnull_mhz | 1471.5 | 1465.5 | 1455 | 1453.5 | 1471.5 |
| notch | offset_mhz | 3.5 | 9.5 | 20 | 21.5 | 3.5 |
| conversion | psupply | 0.010796 | 0.011534 | 0.011469 | 0.011223 | 0.015213 |
| conversion | bp | 0.70876 | 0.74268 | 0.6903 | 0.68173 | 0.84473 |
| conversion | power_mw | 10.796 | 11.534 | 11.469 | 11.223 | 15.213 |
| conversion | iquad | 0.0037534 | 0.0040931 | 0.0040195 | 0.0038909 | 0.004508 |
| conversion | quad_ma | 1.8767 | 2.0465 | 2.0098 | 1.9454 | 2.254 |
| conversion | b_running_v | 0.70876 | 0.74268 | 0.6903 | 0.68173 | 0.84473 |
| conversion | gain_db | 18.207 | 17.082 | 12.438 | 12.977 | 18.849 |
| conversion | image_gain_db | -22.063 | -31.728 | -33.324 | -32.287 | -27.625 |
| conversion | ir_db | 37.296 | 45.43 | 43.001 | 42.508 | 42.942 |
| conversion | settle_gate_mv | 4.2959 | 4.6116 | 5.0915 | 5.7044 | 3.2842 |
| conversion | settle_b_mv | 2.4616 | 2.4183 | 2.7938 | 3.7295 | 0.4888 |
| conversion | bank_switch_v | 0.0249 | 0.0272 | 0.0167 | 0.0145 | 0.0478 |
