.include bbamp.spice

.subckt demod rf tin en settle test_en dout vdd vss
xenv rf venv ibd en test_en vdd vss envdet
xinj tin venv test_en vdd vss inject
xamp venv vamp vref vmid settle ibias_ota ipr vdd vss bbamp
* the amplifier inverts, so vamp drives the inverting input and dout is high for a high carrier
xcmp vmid vamp en ibias_cmp dout vdd vss comparator
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd vss bias
.ends demod
