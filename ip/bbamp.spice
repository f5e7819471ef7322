* The OTA and its network are drawn as two cells that abut. The loop testbench
* opens the loop between them.
.subckt bbamp vin vout vref vmid settle ibias ipr vdd vss
xota vfilter vg vout ibias vdd vss ota
xnetwork vin vg vout vref vfilter vmid settle ipr vdd vss bbamp_network

* operating-point hints
* The extracted network is a flat netlist without the hints of its schematic, so its
* gigaohm nodes and the sink stacks of the pseudo-resistor bias get them here. Without
* them gmin and source stepping both fail.
.nodeset v(vg)=0.5 v(vout)=0.5 v(vfilter)=0.5 v(vref)=0.5
.nodeset v(xnetwork.xbias1.f1)=0.1 v(xnetwork.xbias1.f2)=0.06 v(xnetwork.xbias1.f3)=0.03
.nodeset v(xnetwork.xbias1.g1)=0.1 v(xnetwork.xbias1.g2)=0.06 v(xnetwork.xbias1.g3)=0.03
.nodeset v(xnetwork.xbias2.f1)=0.1 v(xnetwork.xbias2.f2)=0.06 v(xnetwork.xbias2.f3)=0.03
.nodeset v(xnetwork.xbias2.g1)=0.1 v(xnetwork.xbias2.g2)=0.06 v(xnetwork.xbias2.g3)=0.03
.nodeset v(xnetwork.xbias3.f1)=0.1 v(xnetwork.xbias3.f2)=0.06 v(xnetwork.xbias3.f3)=0.03
.nodeset v(xnetwork.xbias3.g1)=0.1 v(xnetwork.xbias3.g2)=0.06 v(xnetwork.xbias3.g3)=0.03
.ends bbamp
