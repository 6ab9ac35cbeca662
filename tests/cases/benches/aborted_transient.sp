two sources fighting over one node, a transient that ngspice aborts
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
tran 1n 10n
wrdata out.txt v(a)
.endc
.end
