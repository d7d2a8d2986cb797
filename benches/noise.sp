hawfold input noise
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER AT 0.9 V, SWITCH CLOSED
* The 1 kOhm source stays noisy, so its own 4 uVrms is part of the total.
vin src 0 dc 0.9 ac 1
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
* No save list here. With one, ngspice keeps no data for the noise analysis and aborts it.

* OPERATING POINT
op
let out_dc = v(out)
if abs(out_dc - 0.9) > 50m
  echo "noise bench: follower not at 0.9 V"
  quit 1
end

* INPUT NOISE, 10 Hz TO 1 MHz
noise v(out) vin dec 50 10 1meg
setplot noise1
let density = inoise_spectrum^2
let running = integ(density)
let own_total = sqrt(running[length(running) - 1])
let kit_total = noise2.inoise_total

* GUARDS
* A nan fails every comparison, so it lands in the outer else and stops the run.
if kit_total > 1u
  if kit_total < 1m
    echo "noise bench: integrated noise in range"
  else
    echo "noise bench: integrated noise out of range"
    quit 1
  end
else
  echo "noise bench: integrated noise is zero or nan"
  quit 1
end
if abs(own_total/kit_total - 1) > 0.05
  echo "noise bench: the two integrals disagree"
  quit 1
end

let noise_value = kit_total*1e6
echo "noise_uvrms = $&noise_value"

* SPECTRUM RECORD
write noise.raw inoise_spectrum
.endc
.end
