hawfold off state, supply current and output leakage
.include cells/hawfold.spice

* SUPPLIES
* The bench current enters ibias from its own source and leaves through the vbn clamp to vss,
* so the vdd source carries only the IP's own current.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 0

* MODE AND FORCED OUTPUT
* The follower is closed at the pins as an integrator would close it, and out is held by a
* source whose current is the leakage into the pin.
.param off_lp=0 off_out=0.3
vlp lp 0 {off_lp*vdd}
vforce out 0 {off_out}
vin inp 0 0.9
xdut vdd 0 en lp ibias inp out out hawfold

.control
option reltol=1e-4 abstol=1e-15
let worst_supply = 0
let worst_leak = 0
foreach mode 0 1
  foreach level 0.3 1.5
    alterparam off_lp = $mode
    alterparam off_out = $level
    reset
    tran 10n 20u
    let stop_time = time[length(time) - 1]
    if stop_time < 19.999u
      echo "off bench: transient stopped early"
      quit 1
    end
    let supply_avg = 1
    let leak_avg = 1
    meas tran supply_avg avg i(vdd) from=10u to=20u
    meas tran leak_avg avg i(vforce) from=10u to=20u
    if abs(supply_avg) >= 1 | abs(leak_avg) >= 1
      echo "off bench: a measure failed"
      quit 1
    end
    let supply_na = abs(supply_avg)*1e9
    let leak_na = abs(leak_avg)*1e9
    echo "off case lp $mode out $level V: supply $&supply_na nA, leakage $&leak_na nA"
    if supply_na > worst_supply
      let worst_supply = supply_na
    end
    if leak_na > worst_leak
      let worst_leak = leak_na
    end
  end
end
echo "off_supply_na = $&worst_supply"
echo "off_leak_na = $&worst_leak"
.endc
.end
