rc step response for the raw-file reader tests

* STIMULUS
* Two 0.5 V steps with 1 ns edges into 1 kOhm and 100 pF, so tau is 100 ns.
vin in 0 pwl(0 0.65 1u 0.65 1.001u 1.15 3u 1.15 3.001u 0.65 5u 0.65) ac 1
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
tran 1n 5u 0 10n
write rc_step_binary.raw v(out) v(in)
set filetype=ascii
write rc_step_ascii.raw v(out) v(in)
set filetype=binary
ac dec 10 10k 100meg
write rc_ac_binary.raw v(out)
.endc
.end
