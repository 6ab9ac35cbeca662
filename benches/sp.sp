lna S-parameters from 0.1 to 20 GHz with 50 ohm ports

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut rfin rfout en vdd 0 lna

V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* 25 MHz steps put 71 points from 3.1 to 4.85 GHz, both edges among them
.control
set num_threads=1
sp lin 797 0.1G 20G
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
