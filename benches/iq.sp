hawfold quiescent supply current
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
* The bench reference has its own source, so only the IP's own vdd pin is measured.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER AT MID-RANGE, SWITCH CLOSED
vin src 0 0.9
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
tran 10n 20u
meas tran supply_avg avg i(vdd) from=15u to=20u
if supply_avg >= 0
  echo "iq bench: supply current has the wrong sign"
  quit 1
end
let iq_ua = -supply_avg*1e6
echo "iq_ua = $&iq_ua"
.endc
.end
