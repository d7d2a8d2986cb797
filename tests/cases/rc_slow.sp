rc step response too slow to settle in its window

* STIMULUS
* The same two steps as rc_step.sp into 10 kOhm and 100 pF, so tau is 1 us
* and each 2 us window ends about 13% short of the final value.
vin in 0 pwl(0 0.65 1u 0.65 1.001u 1.15 3u 1.15 3.001u 0.65 5u 0.65)
r1 in out 10k
c1 out 0 100p

.control
set num_threads=1
tran 1n 5u 0 20n
write rc_slow_binary.raw v(out) v(in)
.endc
.end
