* SCIRA held samples against the input at the pins, for the model fit
* It takes the place of the sampler deck's control block. The run stops after
* the 33rd fall of SAMPLE: the first primes the switches, and the next 32 take
* samples at phases spread over a whole input cycle.
.control
set num_threads=1
save v(sample) v(inp) v(inn) v(topp) v(topn)
tran 5n 34.52u
let sample = v(sample)
let vinp = v(inp)
let vinn = v(inn)
let topp = v(topp)
let topn = v(topn)
set wr_singlescale
set wr_vecnames
wrdata model_held_wave.txt sample vinp vinn topp topn
.endc
