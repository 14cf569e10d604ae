Hand-typed ngspice `wrdata` files for sintap/tests/test_model_fit.py (sintap/model_bench.py's
reader): `two_vectors.txt` holds two vectors (time, value pairs) over 12 points; `garbled.txt` holds
the same with one value that is not a number, which must be refused.
