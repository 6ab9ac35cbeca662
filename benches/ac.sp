lna_core S21 and S11 from node voltages, ideal 50 ohm source and load

.include build/lna_core/lna_core_stand_in.spice

Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}
Vprecharge precharge_n 0 {vdd}
Xdut rfin rfout g1 g2 precharge_n vdd 0 lna_core
Xbias g1 g2 xdut.c1 xdut.c2 bias 0 lna_core_stand_in

Vsource source 0 dc 0 ac 1
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
ac lin 71 3.1G 4.85G
wrdata ac.txt v(rfin) v(rfout)
.endc
.end
