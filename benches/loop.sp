hawfold loop gain of the follower, broken at inn
.include cells/hawfold.spice
* The core's own configuration lists only the core, so this deck brings the schematics of the
* bias and enable blocks. Where those blocks are cells, signoff drops these two copies.
.include cells/hawfold_bias.spice
.include cells/hawfold_enable.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER WITH THE LOOP PROBE
* vprobe holds inn on out at DC. The voltage and the current injection run as two AC analyses.
vin src 0 0.9
rsrc src inp 1k
xdut vdd 0 en lp ibias inp inn out hawfold
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* SAMPLER
vsw sw 0 {vdd}
vswb swb 0 0
xload out hold sw swb vdd 0 sampler

.control
let vdd_level = @vdd[dc]
compose levels values 0.65 0.9 1.15 0.9
compose closed values 1 1 1 0

* STATE ACROSS ANALYSES
* Vectors made before the first analysis sit in the const plot, which every later plot can reach.
let failed = 0
let point = 0
let level = 0
let is_closed = 0
let out_level = 0
let crossing_found = 0
let f_cross = 0
let pm_worst = 1e3

while point < 4
  let level = levels[point]
  let is_closed = closed[point]
  alter vin dc = level
  if is_closed
    alter vsw dc = vdd_level
    alter vswb dc = 0
    echo "loop point: switch closed, out at $&level V"
  else
    alter vsw dc = 0
    alter vswb dc = vdd_level
    echo "loop point: switch open, out at $&level V"
  end

  * OPERATING POINT
  let out_level = 0
  let crossing_found = 0
  let f_cross = 0
  op
  set op_plot = $curplot
  let out_level = v(out)
  let out_v = out_level
  echo "out_v = $&out_v"
  if abs(out_level - level) > 0.02
    echo "loop bench: out settled at $&out_level V, not at $&level V"
    let failed = 1
  end

  * VOLTAGE AND CURRENT INJECTION
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 1 1g
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 1 1g
  set current_plot = $curplot

  * LOOP GAIN
  * The voltage ratio alone would count the gate load on inn as loop gain, so both
  * injections combine into the return ratio.
  let vx1 = {$voltage_plot}.v(inn)
  let vy1 = {$voltage_plot}.v(out)
  let iy1 = {$voltage_plot}.i(vprobe)
  let vx2 = v(inn)
  let vy2 = v(out)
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
      echo "loop bench: the loop phase starts at $&start_phase deg or steps below the crossing"
    end
  else
    echo "loop bench: $&crossings unity crossings of the loop gain"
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
    if pm_deg < pm_worst
      let pm_worst = pm_deg
    end
    if is_closed
      let ugb_mhz = crossover_mhz
      echo "ugb_mhz = $&ugb_mhz"
    else
      let ugb_open_mhz = crossover_mhz
      echo "ugb_open_mhz = $&ugb_open_mhz"
    end
  else
    let failed = 1
  end

  * OUTPUT ADMITTANCE WITH INN HELD
  * The two injections give the out row of the two-port at inn and out. Cout is read a decade
  * below the crossover, and only where out is mostly capacitive, above the dominant pole.
  let y_out = (iy1*vx2 - iy2*vx1)/(vy1*vx2 - vy2*vx1)
  let y_forward = (iy1 - y_out*vy1)/vx1
  let c_valid = 0
  if crossing_found
    let f_target = f_cross/10
    let read_index = 0
    let index = 0
    while index < points
      if abs(real(frequency[index]) - f_target) < abs(real(frequency[read_index]) - f_target)
        let read_index = index
      end
      let index = index + 1
    end
    let f_read = real(frequency[read_index])
    let c_read = imag(y_out[read_index])/(2*pi*f_read)
    let g_read = real(y_out[read_index])
    if c_read > 0 and abs(g_read) < 0.3*c_read*2*pi*f_read
      let c_valid = 1
    end
  end
  if c_valid
    let cout_pf = c_read*1e12
    let gm_ota_us = mag(y_forward[read_index])*1e6
    echo "cout_pf = $&cout_pf"
    echo "gm_ota_us = $&gm_ota_us"
  else
    echo "loop bench: no capacitance read on out a decade below the crossover"
    let failed = 1
  end

  * GATE RESISTANCE AT 1 MHZ
  if is_closed
    let read_index = 0
    let index = 0
    while index < points
      if abs(real(frequency[index]) - 1e6) < abs(real(frequency[read_index]) - 1e6)
        let read_index = index
      end
      let index = index + 1
    end
    let gate_impedance = (v(out) - v(hold))/i(v.xload.vsense)
    let r_read = real(gate_impedance[read_index])
    if r_read > 0
      let switch_ohm = r_read
      echo "switch_ohm = $&switch_ohm"
    else
      echo "loop bench: no resistance read across the gate"
      let failed = 1
    end
  end

  * LOOP GAIN RECORD AT 0.9 V
  if abs(level - 0.9) < 1m
    if is_closed
      set loop_file = loop_closed.raw
    else
      set loop_file = loop_open.raw
    end
    write $loop_file loop_gain loop_phase
  end

  destroy $op_plot $voltage_plot $current_plot
  let point = point + 1
end

if failed
  echo "loop bench: a figure is missing"
  quit 1
end

* One figure a run for the rows that take a statistic over mismatch samples
let pm_worst_deg = pm_worst
echo "pm_worst_deg = $&pm_worst_deg"
.endc
.end
