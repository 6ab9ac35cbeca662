lna S21 and S11 from node voltages, ideal 50 ohm source and load

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna

Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
ac lin 71 3.1G 4.85G
wrdata ac.txt v(rfin) v(rfout)
.endc
.end
