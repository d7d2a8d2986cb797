* PIN LOAD
* The load sits on the board, off the die, so it is a plain resistor and a capacitor to a
* mid-supply source, not a kit device. The decks set rl and cl.
vmid mid 0 {vdd/2}
rload pad mid {rl}
cload pad 0 {cl}
