hawfold macro from power-down through SAR sample and hold cycles
* The buffer is the extracted macro that signoff supplies, routes included, so no cell file is read.
.include benches/function_sequence.spice

.control
option reltol=1e-4
save v(hold) v(out) v(sw) v(en)
tran 1n 28.5u 0 2n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 28.499u
  echo "function bench: transient stopped early"
  quit 1
end

write function.raw v(hold) v(out) v(sw) v(en)
.endc
.end
