lna_core gain at 4 GHz after its load gate steps on, -60 dBm tone from 50 ohm into 50 ohm

.include build/lna_core/lna_core_stand_in.spice

.param tone_emf={2 * sqrt(2 * 50 * 1e-9)}

Vdd vdd 0 {vdd}
Xdut rfin rfout gate line shift precharge_n vdd 0 lna_core
Xbias held line shift vdd 0 lna_core_stand_in

* the gate follows the stand-in for op and ac, then the step once vselect is 0
Vselect select 0 1
Vstep step 0 pulse({vdd} {vdd} 1n 1p 1p 1 2)
Bgate gate 0 V = v(select) > 0.5 ? v(held) : v(step)
* the precharge pulse has the 50 ps edges of a gate, since a 1 ps release of the deeply saturated first
* stage stalls the time step
Vprecharge precharge_n 0 pulse({vdd} 0 1n 50p 50p {precharge_ns * 1n} 1)

Vtone source 0 dc 0 ac 1 sin(0 {tone_emf} 4G)
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
* the step falls from vdd to the stand-in's gate voltage with the amplifier on
op
let supply = v(vdd)
let held = v(held)
echo held gate $&held
alter @vstep[pulse] = [ $&supply $&held 1n 1p 1p 1 2 ]

ac lin 1 4G 4G
wrdata t_amp_ac.txt v(rfout)

* the transient starts from its own operating point with the gate at vdd, the amplifier asleep
alter vselect dc = 0
tran 5p 60n 0 5p
* linearize puts the output on the uniform 5 ps grid the reader needs
linearize v(rfout)
wrdata t_amp.txt v(rfout)
.endc
.end
