Own test inputs for sintap/records.py: run folders shaped as `signoff sim` leaves them
(OUT/spec/BENCH/RUN/run.log), with figure lines typed in by hand. Not simulation output.
- top/: two top runs; tt has every figure, ss_cold lacks thr_loop_mv and has amp_v 0.66 (over 0.65).
- thr/: two thr runs, tt 500.0 mV and ss_cold 480.0 mV.
- empty/: a bench folder with no runs.
- cmd/: one command bench's run (model, tt) whose log is command.log.
