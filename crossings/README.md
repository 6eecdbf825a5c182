# Crossings

The five sign-off corners pair slow transistors with high passives and fast transistors with low ones, always at the matching supply end. The crossings are other combinations that the specification's ranges allow. They are slow transistors with typical passives at both temperature ends, fast transistors hot at the low supply, and each transistor corner against the opposite passives. The notch and conversion testbenches run once at each crossing, on the extracted core and outside CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typrc | ss | 1.62 V | -40 C | typical |
| ss_hot_typrc | ss | 1.62 V | 105 C | typical |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low |
| ss_hot_lowrc | ss | 1.62 V | 105 C | low |
| ff_hot_highrc | ff | 1.98 V | 105 C | high |

The results are in record.md, with every figure one a line in record.csv. Both files are written by crossings.py and name the commands that made them.

## Running

Run every crossing and write the record:

```
make crossings
```

For each crossing in turn, the target runs the trim, then the notch testbench, then the conversion testbench, one `signoff sim` at a time. The trim search runs TRIM_JOBS codes at once (4 unless you set it). Run the target again after every change to the design, and commit codes.spice, trim/, record.md and record.csv together.

A missed row does not stop the target. It is written in the record as missed and named again at the end of the run. A run that crashes, a line of signoff's output that cannot be read, a missing figure or a deck that took the wrong code stops the target with an error, and the record is then not written.

## Trim

Each crossing has its own trim twin, which has the crossing's process, passives and supply at 27 C. The project's trim bench (benches/trim.py) steps the 16 codes there exactly as `make trim` does for the product's twins and keeps the code with the least image at the IF. The target writes that code into codes.spice and the search log into trim/CROSSING.log. trim/codes.spice at the top of the project holds only the product's three twins and is never written here. Note that both ss crossings with typical passives share one twin, so their codes must agree.

A crossing takes its code through the corner parameter code (for example `code = "{code_ss_hot_lowrc}"`), and the configuration includes codes.spice in its [spice] section. The fixture is not changed. It still picks a code by trim_set, but signoff writes each corner's parameters again after the deck's own lines, and ngspice keeps the last definition of a parameter, so the corner's code wins. The product's corners set trim_set in the same way and have no code parameter, so their decks are exactly as before. The target checks in every deck that ran that the last definition of code is the crossing's own.

The configuration is named chipnotchmixer-crossings, so its runs go to build/signoff/chipnotchmixer-crossings.sim.BENCH and never empty the product's build folders.

## Rows

chipnotchmixer.toml here holds every row of the macro's configuration whose figure comes from the notch or conversion testbench. It cannot include the locked limits file, whose corners differ, so the rows are copied and their limits are the specification's. The target and the tests refuse a row that differs from the macro's, so a changed limit must be copied here again.

function_typ and power are held at tt only, and image_rejection_mismatch is judged on mismatch samples, which the crossings do not run. The record gives their figures and marks them as not judged. The tt corner stays in the configuration only so that these rows are well formed. Note that `signoff sim --corner` judges every row at the corner it runs, even a row held at tt, so the record ignores signoff's verdict on those rows.
