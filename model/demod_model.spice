* receiver model: envelope detector, amplifier and comparator in Verilog-A
* The modules come from build/model/demod_model.osdi, which a deck loads with pre_osdi.
* The defaults are the model bench's fit at tt (extracted amplifier, other blocks schematic).
.subckt demod_model carrier tin en settle test_en dout vamp vdd vss
+ law_k=2.4613 law_n=1.5836 inject_ratio=0.33288 tau_env=0.352u vn_det=8.03u
+ gain=41.215 f_hp=1.902k f_lp=177.9k vmid_level=0.528 vn_amp=25.06u
+ hysteresis=7.86m offset=-0.28m delay_rise=1.13u delay_fall=1.48u
nenv carrier tin en test_en venv vdd vss achtag_envdet law_k={law_k} law_n={law_n}
+ inject_ratio={inject_ratio} tau_env={tau_env} vn_det={vn_det}
namp venv settle en vamp vmid vdd vss achtag_bbamp gain={gain} f_hp={f_hp} f_lp={f_lp}
+ vmid_level={vmid_level} vn_amp={vn_amp}
ncmp vmid vamp en dout vdd vss achtag_comparator hysteresis={hysteresis} offset={offset}
+ delay_rise={delay_rise} delay_fall={delay_fall}
.ends demod_model

.model achtag_envdet achtag_envdet
.model achtag_bbamp achtag_bbamp
.model achtag_comparator achtag_comparator
