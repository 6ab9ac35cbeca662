lna_core gain at 4 GHz after the load gates step on, -60 dBm tone from 50 ohm into 50 ohm

.include build/lna_core/lna_core_stand_in.spice

.param tone_emf={2 * sqrt(2 * 50 * 1e-9)}

Vdd vdd 0 {vdd}
Vbias bias 0 {vdd}
Xdut rfin rfout g1 g2 precharge_n vdd 0 lna_core
Xbias l1 l2 xdut.c1 xdut.c2 bias 0 lna_core_stand_in

* the gate lines follow the stand-in for op and ac, then the steps once vselect is 0
Vselect select 0 1
Vstep1 step1 0 pulse({vdd} {vdd} 1n 1p 1p 1 2)
Vstep2 step2 0 pulse({vdd} {vdd} 1n 1p 1p 1 2)
Bg1 g1 0 V = v(select) > 0.5 ? v(l1) : v(step1)
Bg2 g2 0 V = v(select) > 0.5 ? v(l2) : v(step2)
* the precharge pulse has the 50 ps edges of a gate, since a 1 ps release of the deeply saturated first
* stage stalls the time step
Vprecharge precharge_n 0 pulse({vdd} 0 1n 50p 50p {precharge_ns * 1n} 1)

Vtone source 0 dc 0 ac 1 sin(0 {tone_emf} 4G)
Rsource source rfin 50
Rload rfout 0 50

.control
set num_threads=1
* the steps fall from vdd to the gate voltages of the stand-in with the amplifier on
op
let supply = v(vdd)
let held1 = v(l1)
let held2 = v(l2)
echo held gates $&held1 $&held2
alter @vstep1[pulse] = [ $&supply $&held1 1n 1p 1p 1 2 ]
alter @vstep2[pulse] = [ $&supply $&held2 1n 1p 1p 1 2 ]

ac lin 1 4G 4G
wrdata t_amp_ac.txt v(rfout)

* the transient starts from its own operating point with the gates at vdd, the amplifier asleep
alter vselect dc = 0
tran 5p 60n 0 5p
* linearize puts the output on the uniform 5 ps grid the reader needs
linearize v(rfout)
wrdata t_amp.txt v(rfout)
.endc
.end
