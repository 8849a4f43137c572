Pulse and sine written by wrdata for the waveform reader test
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 200n
wrdata sources.txt v(step) v(wave)
quit
.endc
vstep step 0 PULSE(0 1.8 50n 1n 1n 100n 400n)
vwave wave 0 SIN(0.9 0.5 100meg)
.end
