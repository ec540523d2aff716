* Resistor PTAT temperature sweep; the tests run it to write ptat_resistor.raw, ptat_resistor_ascii.raw and ptat_resistor_ac.raw

* ideal 1 mA sources feed plain resistors, so the testbench needs no kit models
* ptat is 900.45 ohm at 27 C with tc1 = 1/300.15, which gives exactly 3.0 mV/K times absolute temperature
iptat 0 ptat 1m
rptat ptat 0 900.45 tc1={1/300.15}

* bow adds tc2 = 1e-6, a parabola of 0.90045 uV/C^2 about 27 C
ibow 0 bow 1m
rbow bow 0 900.45 tc1={1/300.15} tc2=1e-6

* 1 kHz low-pass for a complex plot
vac in 0 dc 0 ac 1
rlow in low 1k
clow low 0 159.1549n

.control
set num_threads=1
dc temp -40 125 5
write ptat_resistor.raw v(ptat) v(bow)
set filetype=ascii
write ptat_resistor_ascii.raw v(ptat) v(bow)
set filetype=binary
ac dec 1 100 10k
write ptat_resistor_ac.raw v(low)
.endc
.end
