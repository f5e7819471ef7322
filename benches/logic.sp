demod_ctrl in test mode around the receiver model
.include {stdcell}

* tag logic in icarus
.model control d_cosim simulation="ivlng" sim_args=["{control}"]
.model to_logic adc_bridge(in_low={half} in_high={half})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

vclk clk 0 pulse(0 {vdd} {clock_delay}u 10n 10n 5u 10u)
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
vrx rx_req 0 pwl(0 0 2u 0 2.01u {vdd})
vtest test_req 0 pwl(0 0 {test_at}u 0 {test_edge}u {vdd})
alogic_in [clk rst_n rx_req test_req dout] [d_clk d_rst_n d_rx_req d_test_req d_dout] to_logic
actrl [d_clk d_rst_n d_rx_req d_test_req d_dout] [d_en d_settle d_test_en d_sync d_done d_pass] control
alogic_out [d_en d_settle d_test_en d_done d_pass] [en_drive settle_drive test_drive done pass] to_analog

* kit buffers give the model's pins real edges
xbuf_en en en_drive vdd 0 sg13g2_buf_1
xbuf_settle settle settle_drive vdd 0 sg13g2_buf_1
xbuf_test test_en test_drive vdd 0 sg13g2_buf_1

* tester drive into tin, 1 kohm source
vtin tin_source 0 pwl({tin})
rtin tin_source tin 1k

* no carrier, so entering test mode from receive steps venv by the injected level
vcarrier carrier 0 0

vdd vdd 0 {vdd}
{model}
cdout dout 0 5f

.control
{preload}
set num_threads=1
save v(tin) v(dout) v(en) v(settle) v(test_en) v(vamp) v(done) v(pass)
tran 0.2u {stop} 0 1u
set wr_singlescale
set wr_vecnames
wrdata {trace} v(tin) v(dout) v(en) v(settle) v(test_en) v(vamp) v(done) v(pass)
.endc
.end
