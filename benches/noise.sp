lna noise figure from 3.1 to 4.85 GHz, noiseless 50 ohm source and load

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna

* Both terminations are noiseless, because ngspice would take the source's noise at the circuit temperature
* and count the load's noise as the amplifier's.
* The post script adds the source's noise at 290 K to the input-referred density instead.
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0

* 25 MHz steps put 71 points from 3.1 to 4.85 GHz, both edges among them
.control
set num_threads=1
noise v(rfout) Vsource lin 71 3.1G 4.85G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
