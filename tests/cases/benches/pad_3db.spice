* A test stand-in for lna_core, not a design. A matched 3 dB pi attenuator of ideal resistors stands between
* rfin and rfout, so the noise bench has a known answer. The other resistors give the bias stand-in its nets.
.subckt lna_core rfin rfout g1 g2 precharge_n vdd vss
Rshunt1 rfin vss 292.4
Rseries rfin rfout 17.615
Rshunt2 rfout vss 292.4
Rg1 g1 vss 10k
Rg2 g2 vss 10k
Rprecharge precharge_n vss 10k
Rc1 c1 vss 10k
Rc2 c2 vss 10k
.ends lna_core
