* board around the macro: supply and ground wires, input wire and pad, mixer load

.include supply.spice

* input wire from port 1 (p1) and the pad's 200 fF
lin p1 inw 1n
rin inw rfin 0.314
cpad rfin vss 200f

* control and enable from their drivers' output resistance
rctl vctlsrc vctl 1k
ren ensrc en 100

xdut rfin rfout vctl en vdd vss placid_gain

* mixer: 50 ohm and 300 fF returned to on-chip VSS (port 2 is rfout to vss)
cload rfout vss 300f

* the bias has a zero-current DC solution too; steer the operating point to the running one
.nodeset v(xdut.xbias.n1)=0.55
