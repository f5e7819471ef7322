* The OTA and its network are drawn as two cells that abut. The loop testbench
* opens the loop between them.
.subckt bbamp vin vout vref vmid settle ibias ipr vdd vss
xota vfilter vg vout ibias vdd vss ota
xnetwork vin vg vout vref vfilter vmid settle ipr vdd vss bbamp_network
.ends bbamp
