Own test inputs for sintap/plots.py's record readers (sintap/tests/test_plots.py), typed by hand in
the shape that benches/record.sh and sintap.records table write. Not simulation output.
- record.txt: a record with two tables of bench model (runs ss_cold and tt) and one of bench tune;
  tt lacks fmodel_b0_t250 ('-'), exit status 0.
- garbled.txt: the same record with one cell that is not a number.
- pn.txt: a pn_terms-shaped record, one corner (tt) at the specification's known-answer point (Rp
  300 ohm, 0.6 V peak, Q 10, F 1, 2.4 GHz) with Kvco 100 MHz/V and 1e-17 V^2/Hz at the control, and
  the terms at 1 MHz worked by hand: tank -127.015, FM -133.010, sum -126.040 dBc/Hz.
- limits.toml: two corners with their temperatures, tt at 26.85 C (300 K).
