Hand-written model-bench logs for sintap/sar_params.py and its tests (sintap/tests/test_sar_params.py),
laid out as a `signoff sim ... model --out OUT` run leaves them (OUT/spec/model/<corner>/command.log).
The values are placeholders, not results of the model bench:
  tt       I_k = 0.207 * 2^k mA, Rp 306 ohm, n 2.5, VT 26 mV, A_lim 0.9 V
  ss_cold  I_k = 0.144 * 2^k mA, Rp 290 ohm, n 2.5, VT 20 mV, A_lim 0.8 V
  ff_hot   I_k = 0.278 * 2^k mA, Rp 320 ohm, n 2.5, VT 31 mV, A_lim 1.0 V
good         all three corners, every fit_ line
missing_fit  as good, but ss_cold has no fit_vt_mv line
garbled      as good, but ff_hot's fit_rp_ohm reads '3#0 ohm'
