hawfold_pin off state, supply current and pad leakage
.include cells/hawfold_pin.spice

* SUPPLIES
* The bench current enters ibias from its own source and leaves through the vbn clamp to vss,
* so the vdd source carries only the IP's own current.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 0

* FORCED PAD
* The forcing source takes the place of the board load. inn is closed on it as a follower
* would be, and vpad carries the pad pin's current alone.
.param off_pad=0.3
vforce force 0 {off_pad}
vpad force pad 0
vin src 0 {vdd/2}
rsrc src inp 1k ; source impedance of the driver
xdut vdd 0 en ibias inp force pad hawfold_pin

.control
option reltol=1e-4 abstol=1e-15
let worst_supply = -1
let worst_pad = -1
foreach level 0.3 1.5
  alterparam off_pad = $level
  reset
  tran 10n 4u
  let stop_time = time[length(time) - 1]
  if stop_time < 3.999u
    echo "pin off bench: transient stopped early"
    quit 1
  end

  * SETTLED CURRENTS
  * Each transient starts from its own operating point. A failed one would leave the currents
  * moving, so the two windows must agree.
  let supply_early = 1
  let supply_late = 1
  let pad_early = 1
  let pad_late = 1
  meas tran supply_early avg i(vdd) from=2u to=3u
  meas tran supply_late avg i(vdd) from=3u to=4u
  meas tran pad_early avg i(vpad) from=2u to=3u
  meas tran pad_late avg i(vpad) from=3u to=4u
  if abs(supply_early) >= 1 | abs(supply_late) >= 1 | abs(pad_early) >= 1 | abs(pad_late) >= 1
    echo "pin off bench: a measure failed"
    quit 1
  end
  if abs(supply_late - supply_early) > 0.01*abs(supply_late) + 1p
    echo "pin off bench: supply current still moving at pad $level V"
    quit 1
  end
  if abs(pad_late - pad_early) > 0.01*abs(pad_late) + 1p
    echo "pin off bench: pad current still moving at pad $level V"
    quit 1
  end

  * SIGN
  * vdd must deliver the current. A negative draw means the pad feeds the supply or the wrong
  * source is read, and abs() would hide either. vpad's current flows from force into the pad.
  let supply_na = -supply_late*1e9
  let pad_na = pad_late*1e9
  echo "pin off case pad $level V: supply $&supply_na nA, into the pad $&pad_na nA"
  if supply_na <= 0
    echo "pin off bench: the vdd pin returns current at pad $level V"
    quit 1
  end

  if supply_na > worst_supply
    let worst_supply = supply_na
  end
  if abs(pad_na) > worst_pad
    let worst_pad = abs(pad_na)
  end
end

let off_supply_na = worst_supply
let off_pad_na = worst_pad
echo "off_supply_na = $&off_supply_na"
echo "off_pad_na = $&off_pad_na"
.endc
.end
