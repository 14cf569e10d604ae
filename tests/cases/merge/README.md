Hand-typed flat netlists in the form Magic's extraction writes, for sintap/tests/test_merge.py
(layout/merge.py): `parallel.spice` holds three fingers of one device (one with drain and source
swapped), one of another width, a shorted dummy, a gate-only dummy, a resistor and two capacitors;
`continued.spice` holds a continuation line inside a MOS instance, which must be refused.
