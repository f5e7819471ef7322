receive mode from the carrier, with demod_ctrl
.include ip/demod.spice
.include {stdcell}
.include benches/match.sp

* tag logic in icarus
.model control d_cosim simulation="ivlng" sim_args=["{control}"]
.model to_logic adc_bridge(in_low={half} in_high={half})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

vclk clk 0 pulse(0 {vdd} {clock_delay}u 10n 10n 5u 10u)
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
vrx rx_req 0 pwl(0 0 2u 0 2.01u {vdd})
vtest test_req 0 0
alogic_in [clk rst_n rx_req test_req dout] [d_clk d_rst_n d_rx_req d_test_req d_dout] to_logic
actrl [d_clk d_rst_n d_rx_req d_test_req d_dout] [d_en d_settle d_test_en d_sync d_done d_pass] control
alogic_out [d_en d_settle d_test_en] [en_drive settle_drive test_drive] to_analog

* kit buffers give the pins real edges
xbuf_en en en_drive vdd 0 sg13g2_buf_1
xbuf_settle settle settle_drive vdd 0 sg13g2_buf_1
xbuf_test test_en test_drive vdd 0 sg13g2_buf_1

* tester absent, tin at rest
rtin tin 0 1k

* -28 dbm available from 50 ohm, carrier amplitude set by the manchester envelope
* The source runs at the frequency whose image under the trapezoidal rule at the
* largest step is the carrier, as in the chain's carrier stage.
.param step={max_step}
.param drive={{atan(3.141593*915meg*step)/(3.141593*step)}}
venvelope envelope 0 pwl({envelope})
bantenna antenna 0 v = {amplitude}*v(envelope)*sin(6.283185*drive*time)
rantenna antenna ant 50
xmatch ant rf offchip_match

* power-up from zero, as in the injection-driven chain
vdd vdd 0 pwl(0 0 5u {vdd})
xdut rf tin en settle test_en dout vdd 0 demod
* the amplifier's .nodeset hints would otherwise be its start under uic
.ic v(xdut.xamp.vg)=0 v(xdut.vamp)=0 v(xdut.xamp.vfilter)=0 v(xdut.vref)=0
cdout dout 0 5f

* trapezoidal, as the carrier stage, because gear damps the l-match's q of 30
.option method=trap reltol=3e-4

.control
set num_threads=1
save v(dout) v(en) v(settle) v(xdut.vamp) v(xdut.vmid) v(xdut.venv) v(envelope)
tran {sample} {stop} 0 {max_step} uic
linearize
set wr_singlescale
set wr_vecnames
wrdata {trace} v(dout) v(en) v(settle) v(xdut.vamp) v(xdut.vmid) v(xdut.venv) v(envelope)
.endc
.end
