# Crossings record

This file is written by crossings/crossings.py, which `make crossings` runs. Run the target again rather than editing it.

Every figure comes from the extracted core (the drawn core as Magic extracts it, capacitance only, with the lumped coils). Each crossing was trimmed first by `signoff sim crossings/chipnotchmixer.toml trim --corner CROSSING --at temp=27 --samples 0`, and its notch and conversion benches were then run by `signoff sim crossings/chipnotchmixer.toml BENCH --corner CROSSING --samples 0`. The runs took 4838 s of CPU.

## Crossings and their codes

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Code | Residual image at the IF |
|---|---|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typ | 0110 | -32.53 dB |
| ss_hot_typrc | ss | 1.62 V | 105 C | typ | 0110 | -32.53 dB |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | 0011 | -28.44 dB |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low | 0011 | -30.07 dB |
| ff_hot_highrc | ff | 1.98 V | 105 C | high | 1100 | -27.50 dB |

## Rows

| Row | Limit | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| function_typ | at least 8 dB | 16.3755, not judged | 15.7762, not judged | 11.8794, not judged | 12.693, not judged | 16.2571, not judged |
| image_rejection | at least 20 dB | 38.3092, met | 55.2646, met | 41.4167, met | 45.4609, met | 45.7198, met |
| image_rejection_mismatch | at least 20 dB | 38.3092, not judged | 55.2646, not judged | 41.4167, not judged | 45.4609, not judged | 45.7198, not judged |
| conversion_gain | at least 8 dB | 16.3755, met | 15.7762, met | 11.8794, met | 12.693, met | 16.2571, met |
| notch | at most 25 MHz | 2, met | 3, met | 3.5, met | 1, met | 4, met |
| power | at most 22 mW | 10.7171, not judged | 11.4558, not judged | 11.3914, not judged | 11.1435, not judged | 15.111, not judged |
| quad_current | 1.7 to 2.3 mA | 1.85342, met | 2.02325, met | 1.98697, met | 1.92184, met | 2.22893, met |
| bank_switch_level | at most 0.1 V | 0.0037, met | 0.0044, met | 0.0017, met | 0.0009, met | 0.0138, met |
| settling | at most 10 mV | 4.3751, met | 4.8004, met | 5.0626, met | 5.812, met | 3.3699, met |
| settling_b | at most 10 mV | 0.6614, met | 0.1267, met | 0.8251, met | 1.0337, met | 2.4182, met |
| notch_headroom | at least 0.35 V | 0.434513, met | 0.481565, met | 0.444236, met | 0.428721, met | 0.581209, met |

## Misses

No row is missed at any crossing.

## Rows not judged at the crossings

- function_typ: held at tt only
- image_rejection_mismatch: mismatch samples, not run at the crossings
- power: held at tt only

## Figures

| Bench | Figure | ss_cold_typrc | ss_hot_typrc | ff_hot_1v62 | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| trim | code | 0110 | 0110 | 0011 | 0011 | 1100 |
| trim | residual_db | -32.53 | -32.53 | -28.44 | -30.07 | -27.5 |
| notch | b_stopped_v | 0.434513 | 0.481565 | 0.444236 | 0.428721 | 0.581209 |
| notch | fnull_mhz | 1477 | 1472 | 1478.5 | 1476 | 1471 |
| notch | offset_mhz | 2 | 3 | 3.5 | 1 | 4 |
| conversion | power_mw | 10.7171 | 11.4558 | 11.3914 | 11.1435 | 15.111 |
| conversion | quad_ma | 1.85342 | 2.02325 | 1.98697 | 1.92184 | 2.22893 |
| conversion | b_running_v | 0.718229 | 0.75142 | 0.699929 | 0.691841 | 0.852212 |
| conversion | gain_db | 16.3755 | 15.7762 | 11.8794 | 12.693 | 16.2571 |
| conversion | image_gain_db | -25.3339 | -43.4889 | -33.265 | -36.602 | -32.8302 |
| conversion | ir_db | 38.3092 | 55.2646 | 41.4167 | 45.4609 | 45.7198 |
| conversion | settle_gate_mv | 4.3751 | 4.8004 | 5.0626 | 5.812 | 3.3699 |
| conversion | settle_b_mv | 0.6614 | 0.1267 | 0.8251 | 1.0337 | 2.4182 |
| conversion | bank_switch_v | 0.0037 | 0.0044 | 0.0017 | 0.0009 | 0.0138 |
| conversion | bank_switch_drift_mv | 1.6219 | 1.8521 | 0.9336 | 0.7441 | 3.7233 |
