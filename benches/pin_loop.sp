hawfold_pin loop gain of the follower, broken at inn, at every load and pad level
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* FOLLOWER WITH THE LOOP PROBE
* inp stays at mid-supply, inside the input range. vprobe closes the loop at DC with a level
* shift, so the pad sits at the level of the point; it also carries the voltage injection.
vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 en ibias inp inn pad hawfold_pin
vprobe inn pad dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
let vdd_level = @vdd[dc]
let mid_level = vdd_level/2
* Twelve points: pad at 0.3 V, 0.9 V and vdd - 0.3 V, CL 50 pF and 10 pF, RL 5 kOhm and open.
* A level of 3 stands for vdd - 0.3 V; compose reads a minus sign as a subtraction.
compose pad_levels values 0.3 0.9 3 0.3 0.9 3 0.3 0.9 3 0.3 0.9 3
compose loads_c values 50e-12 50e-12 50e-12 10e-12 10e-12 10e-12 50e-12 50e-12 50e-12 10e-12 10e-12 10e-12
compose loads_r values 5e3 5e3 5e3 5e3 5e3 5e3 1e15 1e15 1e15 1e15 1e15 1e15

* STATE ACROSS ANALYSES
let failed = 0
let point = 0
let level = 0
let pad_level = 0
let crossing_found = 0
let phase_found = 0
let pm_worst = 1e3
let gm_worst = 1e3
let ugb_worst = 1e3

while point < 12
  let level = pad_levels[point]
  if level > 2
    let level = vdd_level - 0.3
  end
  let c_point = loads_c[point]
  let r_point = loads_r[point]
  let c_pf = c_point*1e12
  let r_kohm = r_point/1e3
  alter vprobe dc = mid_level - level
  alter cload = c_point
  alter rload = r_point
  echo "loop point: pad at $&level V, CL $&c_pf pF, RL $&r_kohm kOhm"

  * OPERATING POINT
  let pad_level = 0
  let crossing_found = 0
  let phase_found = 0
  op
  set op_plot = $curplot
  let pad_level = v(pad)
  if abs(pad_level - level) > 0.02
    echo "pin loop bench: pad settled at $&pad_level V, not at $&level V"
    let failed = 1
  end

  * VOLTAGE AND CURRENT INJECTION
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 0.01 1g
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 0.01 1g
  set current_plot = $curplot

  * LOOP GAIN, the return ratio from both injections
  let vx1 = {$voltage_plot}.v(inn)
  let vy1 = {$voltage_plot}.v(pad)
  let iy1 = {$voltage_plot}.i(vprobe)
  let iy2 = i(vprobe)
  let tv = -vy1/vx1
  let ti = iy2/(1 - iy2)
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = cph(loop_gain)*180/pi
  let points = length(frequency)

  * UNITY CROSSING
  * A second crossing, a start below unity or a phase step of more than 45 deg below the
  * crossing leaves the point without a figure.
  let crossings = 0
  let cross_index = -1
  let first_step = -1
  let index = 0
  while index < points - 1
    if loop_mag[index] >= 1 and loop_mag[index + 1] < 1
      let crossings = crossings + 1
      let cross_index = index
    end
    if loop_mag[index] < 1 and loop_mag[index + 1] >= 1
      let crossings = crossings + 1
    end
    if first_step < 0 and abs(loop_phase[index + 1] - loop_phase[index]) > 45
      let first_step = index
    end
    let index = index + 1
  end
  let start_phase = loop_phase[0]
  if crossings = 1 and loop_mag[0] > 1
    if abs(start_phase) < 30 and (first_step < 0 or first_step > cross_index)
      let crossing_found = 1
    else
      echo "pin loop bench: the loop phase starts at $&start_phase deg or steps below the crossing"
    end
  else
    echo "pin loop bench: $&crossings unity crossings of the loop gain"
  end

  if crossing_found
    let f_low = real(frequency[cross_index])
    let f_high = real(frequency[cross_index + 1])
    let db_low = 20*log10(loop_mag[cross_index])
    let db_high = 20*log10(loop_mag[cross_index + 1])
    let fraction = db_low/(db_low - db_high)
    let f_cross = f_low*(f_high/f_low)^fraction
    let phase_cross = loop_phase[cross_index] + fraction*(loop_phase[cross_index + 1] - loop_phase[cross_index])
    let pm_deg = 180 + phase_cross
    let crossover_mhz = f_cross/1e6
    echo "pm_deg = $&pm_deg"
    echo "crossover at $&crossover_mhz MHz"
    if pm_deg < pm_worst
      let pm_worst = pm_deg
    end
    if c_point > 20e-12 and r_point < 1e6
      let ugb_mhz = crossover_mhz
      echo "ugb_mhz = $&ugb_mhz"
      if ugb_mhz < ugb_worst
        let ugb_worst = ugb_mhz
      end
    end
  else
    let failed = 1
  end

  * PHASE CROSSING
  * The first fall of the loop phase through -180 deg. Below the unity crossing it would
  * make the loop conditionally stable, which the point does not accept.
  let phase_index = -1
  let index = 0
  while index < points - 1
    if phase_index < 0 and loop_phase[index] > -180 and loop_phase[index + 1] <= -180
      let phase_index = index
    end
    let index = index + 1
  end
  if phase_index < 0
    echo "pin loop bench: the loop phase does not reach -180 deg below 1 GHz"
    let failed = 1
  else
    if crossing_found and phase_index > cross_index
      let fraction = (loop_phase[phase_index] + 180)/(loop_phase[phase_index] - loop_phase[phase_index + 1])
      let db_low = 20*log10(loop_mag[phase_index])
      let db_high = 20*log10(loop_mag[phase_index + 1])
      let gm_db = -(db_low + fraction*(db_high - db_low))
      echo "gm_db = $&gm_db"
      if gm_db < gm_worst
        let gm_worst = gm_db
      end
    else
      echo "pin loop bench: the loop phase reaches -180 deg below the unity crossing"
      let failed = 1
    end
  end

  * LOOP GAIN RECORDS AT 0.9 V AND 50 PF, RL 5 KOHM AND OPEN
  if point = 1
    write pin_loop.raw loop_gain loop_phase
  end
  if point = 7
    write pin_loop_open.raw loop_gain loop_phase
  end

  destroy $op_plot $voltage_plot $current_plot
  let point = point + 1
end

if failed
  echo "pin loop bench: a figure is missing"
  quit 1
end

let pm_worst_deg = pm_worst
let gm_worst_db = gm_worst
let ugb_worst_mhz = ugb_worst
echo "pm_worst_deg = $&pm_worst_deg"
echo "gm_worst_db = $&gm_worst_db"
echo "ugb_worst_mhz = $&ugb_worst_mhz"
.endc
.end
