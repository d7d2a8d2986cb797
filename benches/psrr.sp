hawfold supply rejection
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
* Only vdd carries the AC. The reference current and en have quiet sources of their own.
vdd vdd 0 dc {vdd} ac 1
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
save out vdd

* OPERATING POINT
op
let out_dc = v(out)
if abs(out_dc - 0.9) > 50m
  echo "psrr bench: follower not at 0.9 V"
  quit 1
end

* VDD TO OUT AT 10 kHz
ac lin 1 10k 10k
let at_frequency = real(frequency)
if abs(at_frequency - 10k) > 1
  echo "psrr bench: no point at 10 kHz"
  quit 1
end
let ratio = mag(v(out)/v(vdd))
if ratio > 0
  if ratio < 1e3
    echo "psrr bench: supply ratio in range"
  else
    echo "psrr bench: supply ratio out of range"
    quit 1
  end
else
  echo "psrr bench: supply ratio is zero or nan"
  quit 1
end

let psrr_value = -20*log10(ratio)
echo "psrr_db = $&psrr_value"
.endc
.end
