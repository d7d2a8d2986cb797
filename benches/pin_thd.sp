hawfold_pin harmonic distortion at 10 kHz, 1 Vpp on the pad about 0.9 V, inverting gain of -1
.include cells/hawfold_pin.spice
.param rl=5k cl=50p
.include benches/pin_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}

* INVERTING GAIN OF -1
* The input range starts near 0.6 V, so a follower can't swing the pad down to 0.4 V. inp holds
* 0.9 V and the signal enters inn through rin. Both resistors are ideal because a kit resistor
* has a voltage coefficient whose distortion would add to the buffer's.
vin src 0 0.9
rsrc src inp 1k ; source impedance of the driver
vsig sig 0 sin(0.9 0.5 10k)
rin sig inn 100k ; 20 times RL, so the network barely loads the pad
rfb pad inn 100k ; equal to rin for a gain of -1
xdut vdd 0 en ibias inp inn pad hawfold_pin

.control
* The harmonics are read down to about 0.5 mV under a 0.5 V swing, so reltol is tightened and
* the step is capped at 1/2000 of a period.
option reltol=1e-4
save v(pad)
tran 10n 300u 0 50n

* RUN GUARD
let stop_time = time[length(time) - 1]
if stop_time < 299.999u
  echo "pin thd bench: transient stopped early"
  quit 1
end

* FOURIER ON THE LAST PERIOD
* The first two periods let the start-up die out. The sentinels stay negative if fourier
* leaves no result.
set nfreqs=10
set fourgridsize=2000
let thd_percent = -1
let fundamental = -1
let pad_dc = -1
fourier 10k v(pad)
let thd_percent = thd11
let fundamental = fourier11[1][1]
let pad_dc = fourier11[1][0]

* GUARDS
if thd_percent <= 0 | fundamental <= 0
  echo "pin thd bench: fourier left no result"
  quit 1
end
let swing_vpp = 2*fundamental
echo "pad swing $&swing_vpp Vpp about $&pad_dc V"
if abs(swing_vpp - 1) > 0.02
  echo "pin thd bench: the fundamental on the pad is not 1 Vpp"
  quit 1
end
if abs(pad_dc - 0.9) > 0.02
  echo "pin thd bench: the pad is not centred on 0.9 V"
  quit 1
end

let thd_db = 20*log10(thd_percent/100)
echo "thd_db = $&thd_db"
.endc
.end
