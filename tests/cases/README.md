# Measurement test cases

The raw files that the tests read are written by the small ngspice decks in this folder. tests/conftest.py runs every deck into build/cases when pytest starts, so no raw file is committed. Each deck holds only ideal sources, resistors and capacitors, so every figure that a test expects is known in closed form. A deck with a figure to meet states it in its opening comment. 

| Deck | Raw files | Used by |
|---|---|---|
| raw_probe.cir | raw_probe_binary.raw, raw_probe_ascii.raw | the raw reader (a transient and an AC plot in one file) |
| conversion_tones.cir | conversion_rf.raw, conversion_image.raw, conversion_unsettled.raw | tones and the conversion post (gain 14 dB, image gain -11 dB, one bank terminal decaying from 230 to 30 mV with a 20 ns time constant; conversion_unsettled.raw has a gate that drifts 20 mV over the run) |
| iip3_tones.cir | iip3_level1.raw, iip3_level2.raw, iip3_level3.raw | the iip3 and iip3_lines posts (levels -30, -20 and -25 dBm, IIP3 -11.5 dBm). The tests write the run.log in which a two-tone deck echoes the level of each run. |
| band_tones.cir | tone_1950.raw, tone_1550.raw, tone_2025.raw, tone_1475.raw, tone_2100.raw, tone_1400.raw | the band post (gain 14, 13 and 12 dB, image rejection 25, 29 and 33 dB) |
| sparam_rc.cir | sparam_rc.raw, sparam_narrow.raw | the sparam post (series RC, and a sweep that stops short) |
| sparam_divider.cir | sparam_divider.raw | the sparam post at an EMF of 0.5 V |

pairs_core.spice is a small netlist in the form of Magic's extraction, read by layout/pairs.py in tests/test_pairs.py. Its opening comment gives the capacitance of each pair, so each agreement and each miss is known.

bodies_core.spice is a cut-down core in the form of Magic's extraction, read by chipnotchmixer/bodies.py in tests/test_bodies.py. Its opening comment gives each resistor's floating body and what it couples to, so the resistor and pin that each body joins are known. Two of its bodies reach vss alike and differ only in their coupling to their own side's C2, and the tests break that and other parts of it to check that the join fails.

pins_core.lef is a small LEF abstract in the form that Magic writes, read by layout/pins.py in tests/test_pins.py. Its pins meet the top, left, right and bottom edges at known places, and one lies inside.

raw_probe_truncated.raw is a garbled copy that conftest.py cuts from the first 1000 bytes of raw_probe_binary.raw, so it ends inside the first data block. Other garbled files are made by the tests themselves.

The folder datasheet/ holds records in the forms that doc/datasheet.py reads, with invented figures chosen so that each worst value, miss and share is known (tests/test_datasheet.py). The report records give for each row the worst value, place and status that signoff's report would give for those values. The datasheet tests damage copies of them to check that a missing or garbled record stops the generator. leads.csv holds the three twins with 0 and 3 fF of M lead, trimmed at 1.62 and 1.98 V, where the fast twin with 3 fF trimmed at 1.98 V keeps 0010 and gives the largest offset, -12.5 MHz at 105 C and 1.62 V. notch_codes.csv is an earlier sweep of the extracted core with its codes in the written form. pins.csv is the pin table of an invented 300 by 200 um core with every port of the core, so the edge, position and spacing of each coil's pins are known. straps.csv holds the figures of the known record in tests/test_straps_record.py, in the lines that layout/straps.py writes for it (a test checks that they agree): every vss pin tied alone at tt and ss_hot, the ground steps at pin_right_n, where 5 ohm takes the quad current to 2.31 mA at ss_hot, so 2 ohm is the largest kept, and the supply steps, which keep every row up to 30 ohm.

The folder codes/ holds trim code files for tests/test_codes.py: the committed form (committed.spice), the decimal form of an earlier version (decimal.spice), a code of 21, a code with the letter O typed for a zero, and an empty file. fixture_pins.sp runs the bench fixture around a stand-in macro of resistors and prints the code on the trim pins, so a test can see that a good file sets the pins and that a bad one stops ngspice.

The folder corners/ holds a report.json and a values.csv in the forms that signoff run leaves for the core's configuration (values.csv goes to spec/ in its out folder), for tests/test_corners.py.

The folder model/ holds inputs of tests/test_model.py: a block result with a garbled row, and an LO source whose Fourier coefficients have a closed form. The model's other test inputs (block tables, noise tables, drain-current grids) are written by the tests themselves from known element values.
