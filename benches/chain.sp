injection-driven chain with demod_ctrl
.include ip/demod.spice
.include benches/match.sp
.include {stdcell}

* tag logic in icarus
.model control d_cosim simulation="ivlng" sim_args=["{control}"]
.model to_logic adc_bridge(in_low={half} in_high={half})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

vclk clk 0 pulse(0 {vdd} {clock_delay}u 10n 10n 5u 10u)
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
vrx rx_req 0 pwl(0 0 2u 0 2.01u {vdd})
vtest test_req 0 pwl(0 0 2u 0 2.01u {vdd})
alogic_in [clk rst_n rx_req test_req dout] [d_clk d_rst_n d_rx_req d_test_req d_dout] to_logic
actrl [d_clk d_rst_n d_rx_req d_test_req d_dout] [d_en d_settle d_test_en d_sync d_done d_pass] control
alogic_out [d_en d_settle d_test_en] [en_drive settle_drive test_drive] to_analog

* kit buffers give the pins real edges
xbuf_en en en_drive vdd 0 sg13g2_buf_1
xbuf_settle settle settle_drive vdd 0 sg13g2_buf_1
xbuf_test test_en test_drive vdd 0 sg13g2_buf_1

* tester drive into tin, 1 kohm source
vtin tin_source 0 pwl({tin})
rtin tin_source tin 1k

* 50 ohm antenna port and match at zero carrier
rsource rf_source 0 50
xmatch rf_source rf offchip_match

* power-up from zero, so the run starts from a state the circuit reaches by itself
vdd vdd 0 pwl(0 0 5u {vdd})
xdut rf tin en settle test_en dout vdd 0 demod
* the amplifier's .nodeset hints would otherwise be its start under uic
.ic v(xdut.xamp.vg)=0 v(xdut.vamp)=0 v(xdut.xamp.vfilter)=0 v(xdut.vref)=0
cdout dout 0 5f

* the mos models need gear and a tight reltol to pass the edges
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(tin) v(dout) v(en) v(settle) v(xdut.vamp) v(xdut.vmid) v(xdut.venv)
tran 0.1u {stop} 0 0.25u uic
set wr_singlescale
set wr_vecnames
wrdata {trace} v(tin) v(dout) v(en) v(settle) v(xdut.vamp) v(xdut.vmid) v(xdut.venv)
.endc
.end
