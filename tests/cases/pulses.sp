edge timing reference waveforms for tests/test_edges.py
* launch and out are ideal pulses, so the 50 % crossings are known exactly:
* out rises 1.55 ns and falls 3.75 ns after each launch rise (0.6 V).
vlaunch launch 0 pulse(0 1.2 1n 100p 100p 2n 5n)
vout out 0 pulse(0 1.2 2.5n 200p 200p 2n 5n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 250p 10n
wrdata pulses.txt v(launch) v(out)
.endc
.end
