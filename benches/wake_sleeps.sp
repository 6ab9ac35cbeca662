lna gain at 4 GHz after each rising edge of en that follows a sleep of 10 ns to 10 us

.include build/lna/wake_sleeps_schedule.spice

.param tone_emf={2 * sqrt(2 * 50 * 1e-9)}

Vdd vdd 0 {vdd}
Xdut rfin rfout en vdd 0 lna

* en is high for the operating point and the .ac reference, then follows the schedule once vselect is 0
Vselect select 0 1
Ben en 0 V = v(select) > 0.5 ? v(vdd) : v(schedule)

* the tone is gated on around each window after a sleep, and the pacer of the schedule holds the step in every
* window, so that only the sleeps take a free time step
Vac source 0 dc 0 ac 1
Btone drive source V = v(gate) * {tone_emf} * sin(2 * pi * 4e9 * time)
Rsource drive rfin 50
Rload rfout 0 50

.control
set num_threads=1
set numdgt=15
op
ac lin 1 4G 4G
wrdata wake_sleeps_ac.txt v(rfout)

* the transient starts from its own operating point with en low
alter vselect dc = 0
tran 5p 11611n 0 100n
let points = length(time)
echo "points = $&points"
wrdata wake_sleeps.txt v(rfout)
.endc
.end
