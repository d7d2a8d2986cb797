hawfold_pin quiescent current, and the currents of MP and MN at the pad extremes
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
* The bench reference has its own source, so only the IP's own vdd pin is measured.
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* FOLLOWER WITH A LEVEL SHIFT IN THE FEEDBACK
* inp stays at mid-supply, inside the input range, and vshift moves the pad: first to vdd/2,
* where the load carries nothing, then to 0.3 V and to vdd - 0.3 V.
vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 en ibias inp inn pad hawfold_pin
vshift inn pad pwl(0 0 20u 0 20.01u {vdd/2 - 0.3} 40u {vdd/2 - 0.3} 40.01u {0.3 - vdd/2})

.control
* MP and MN are read by their device names, which only the schematic keeps.
save i(vdd) v(pad) @m.xdut.xab.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xab.xmn.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u
let stop_time = time[length(time) - 1]
if stop_time < 59.999u
  echo "pin iq bench: transient stopped early"
  quit 1
end
let mp_current = @m.xdut.xab.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let mn_current = @m.xdut.xab.xmn.msky130_fd_pr__nfet_01v8[id]

* WINDOWS
* The last 5 us of each level. A failed measure keeps its sentinel and stops the bench.
let supply_mid = 1
let pad_mid = -1
let pad_low = -1
let pad_high = -1
let mp_mid = -1
let mn_mid = -1
let mp_low = -1
let mn_low = -1
let mp_high = -1
let mn_high = -1
meas tran supply_mid avg i(vdd) from=15u to=20u
meas tran pad_mid avg v(pad) from=15u to=20u
meas tran mp_mid avg mp_current from=15u to=20u
meas tran mn_mid avg mn_current from=15u to=20u
meas tran pad_low avg v(pad) from=35u to=40u
meas tran mp_low avg mp_current from=35u to=40u
meas tran mn_low avg mn_current from=35u to=40u
meas tran pad_high avg v(pad) from=55u to=60u
meas tran mp_high avg mp_current from=55u to=60u
meas tran mn_high avg mn_current from=55u to=60u
let vdd_level = @vdd[dc]
if supply_mid >= 0
  echo "pin iq bench: supply current has the wrong sign or no value"
  quit 1
end
if mp_mid <= 0 | mn_mid <= 0 | mp_low <= 0 | mn_low <= 0 | mp_high <= 0 | mn_high <= 0
  echo "pin iq bench: a device current has the wrong sign or no value"
  quit 1
end
if abs(pad_mid - vdd_level/2) > 0.02 | abs(pad_low - 0.3) > 0.02 | abs(pad_high - vdd_level + 0.3) > 0.02
  echo "pin iq bench: the pad missed a level: $&pad_mid V, $&pad_low V, $&pad_high V"
  quit 1
end

* CURRENTS
* Both devices carry the quiescent current at vdd/2. At 0.3 V MN sinks the load and MP is the
* device that does not drive; at vdd - 0.3 V it is the other way round.
let iq_ua = -supply_mid*1e6
let mp_ua = mp_mid*1e6
let mn_ua = mn_mid*1e6
let mp_low_ua = mp_low*1e6
let mn_low_ua = mn_low*1e6
let mp_high_ua = mp_high*1e6
let mn_high_ua = mn_high*1e6
echo "iq_ua = $&iq_ua"
echo "mp_ua = $&mp_ua"
echo "mn_ua = $&mn_ua"
echo "pad at $&pad_low V: MP $&mp_low_ua uA, MN $&mn_low_ua uA"
echo "pad at $&pad_high V: MP $&mp_high_ua uA, MN $&mn_high_ua uA"
echo "mp_idle_ua = $&mp_low_ua"
echo "mn_idle_ua = $&mn_high_ua"
.endc
.end
