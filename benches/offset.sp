hawfold input offset
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER AT 0.9 V, SWITCH CLOSED
vin src 0 0.9
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
save out inp

* SETTLED DC FROM A SHORT TRANSIENT
* A failed operating point would start the transient away from DC, so the two windows
* must agree before the offset is printed.
tran 10n 3u
let error = v(out) - v(inp)
meas tran early_avg avg error from=1.5u to=2u
meas tran late_avg avg error from=2.5u to=3u
meas tran late_min min error from=2.5u to=3u
meas tran late_max max error from=2.5u to=3u

* GUARDS
if abs(late_avg - early_avg) > 10u
  echo "offset bench: output still moving"
  quit 1
end
if late_max - late_min > 10u
  echo "offset bench: output not at rest"
  quit 1
end
if abs(late_avg) > 50m
  echo "offset bench: output far from the input"
  quit 1
end

let offset_value = late_avg*1e3
echo "offset_mv = $&offset_value"
.endc
.end
