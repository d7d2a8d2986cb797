hawfold_pin open-loop gain with a DC servo, pad from 0.3 V to vdd - 0.3 V
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* OPEN LOOP, SERVO CLOSED AT DC ONLY
* inp stays at mid-supply, inside the input range; vshift in the servo path sets the pad level.
* The servo corner sits near 0.2 pHz, and at 1 TOhm the servo loads the pad far less than RL.
vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 en ibias inp inn pad hawfold_pin
vshift fb pad 0
rservo fb inn 1t
cservo inn drive 1
vdrive drive 0 dc 0 ac 1

.control
let vdd_level = @vdd[dc]
let mid_level = vdd_level/2
* A level of 3 stands for vdd - 0.3 V; compose reads a minus sign as a subtraction.
compose levels values 0.3 0.6 0.9 1.2 3

* STATE ACROSS ANALYSES
let failed = 0
let point = 0
let level = 0
let pad_level = 0
let servo_held = 0
let gain_worst = 1e3

while point < 5
  let level = levels[point]
  if level > 2
    let level = vdd_level - 0.3
  end
  alter vshift dc = mid_level - level
  echo "gain point: pad at $&level V"

  * OPERATING POINT
  let pad_level = 0
  op
  let pad_level = v(pad)
  let servo_held = 1
  if abs(pad_level - level) > 0.02
    echo "pin gain bench: the servo left the pad at $&pad_level V, not at $&level V"
    let servo_held = 0
    let failed = 1
  end

  * OPEN-LOOP RESPONSE
  ac dec 10 0.001 100meg
  let gain = v(pad)/(v(inp) - v(inn))
  let gain_mag = mag(gain)
  let gain_phase = cph(gain)*180/pi
  let points = length(frequency)

  * READ POINT AND DOMINANT POLE
  * The gain is read at 0.01 Hz, and only if the dominant pole lies at least 100 times higher
  * and the servo leaves inn on the drive.
  let index = 0
  let read_index = 0
  while index < points
    if abs(real(frequency[index]) - 0.01) < abs(real(frequency[read_index]) - 0.01)
      let read_index = index
    end
    let index = index + 1
  end
  let f_read = real(frequency[read_index])
  let gain_read = gain_mag[read_index]
  let servo_share = mag(v(inn) - v(drive))/mag(v(drive))
  let servo_read = servo_share[read_index]
  let index = read_index
  let pole_index = -1
  while index < points - 1
    if pole_index < 0 and gain_mag[index + 1] < gain_read/sqrt(2)
      let pole_index = index
    end
    let index = index + 1
  end

  let gain_valid = 0
  if pole_index < 0
    echo "pin gain bench: no dominant pole found below 100 MHz"
  else
    let f_low = real(frequency[pole_index])
    let f_high = real(frequency[pole_index + 1])
    let db_low = 20*log10(gain_mag[pole_index]/gain_read)
    let db_high = 20*log10(gain_mag[pole_index + 1]/gain_read)
    let fraction = (db_low + 3.0103)/(db_low - db_high)
    let pole_hz = f_low*(f_high/f_low)^fraction
    echo "pole_hz = $&pole_hz"
    let phase_read = gain_phase[read_index]
    if pole_hz > 100*f_read and abs(phase_read) < 5 and servo_read < 1e-3
      let gain_valid = servo_held
    else
      echo "pin gain bench: the read point is not well below the dominant pole or above the servo corner"
    end
  end

  if gain_valid
    let gain_db = 20*log10(gain_read)
    echo "gain_db = $&gain_db"
    if gain_db < gain_worst
      let gain_worst = gain_db
    end
  else
    let failed = 1
  end

  destroy all
  let point = point + 1
end

if failed
  echo "pin gain bench: a figure is missing"
  quit 1
end

let gain_worst_db = gain_worst
echo "gain_worst_db = $&gain_worst_db"
.endc
.end
