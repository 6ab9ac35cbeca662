* A test stand-in for lna, not a design. A matched 3 dB pi attenuator of ideal resistors stands between
* rfin and rfout, so the noise bench has a known answer.
.subckt lna rfin rfout en vdd vss
Rshunt1 rfin vss 292.4
Rseries rfin rfout 17.615
Rshunt2 rfout vss 292.4
Ren en vss 10k
.ends lna
