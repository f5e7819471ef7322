baseband amplifier noise: input-referred over 1 to 50 kHz, density at the comparator to 10 MHz

.include ip/bbamp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtest test_en 0 0

* settle from a power-on timer, as in the loop bench
* The operating point comes from a transient with every source at its value at time
* zero, so this timer releases settle about 70 us into the supply ramp.
rtimer vdd timer 10meg
ctimer timer 0 5p
bsettle settle_drive 0 v = v(vdd)*0.5*(1 - tanh((v(timer) - 0.7*v(vdd))/0.01))
rsettle settle_drive settle 1k
* settle's wire load; without it the amplifier noise bench's optran stopped at
* ff, 1.32 V, -40 C once settle also drove the bias block's release timer
csettle settle 0 10f

* input from a zero-impedance source
* The envelope detector and the injection path stay on vin as the receiver's load.
* The source shorts their noise, so the figure holds the amplifier and the bias block
* alone, and the detector's noise is left to the model's snr.
vsig vin 0 dc 0.07 ac 1
rsource rf 0 50
cpad rf 0 1p
rtin tin 0 1k
xenv rf vin ibd en test_en vdd 0 envdet
xinj tin vin test_en vdd 0 inject

* amplifier with the bias block and the comparator as its load
xbias en settle vref ibias_ota ibias_cmp ibd ipr vdd 0 bias
xamp vin vout vref vmid settle ibias_ota ipr vdd 0 bbamp
xcmp vmid vout en ibias_cmp dout vdd 0 comparator
xlogic dout_logic dout vdd 0 sg13g2_buf_1

* KLU returns wrong noise, so the sparse solver is forced
.option sparse

.control
set num_threads=1

* operating point from a transient after a 20 us supply ramp
* Steps of 1 us stopped once with timestep too small at settle at ss_hot on the
* drawn amplifier, in a CI run whose netlists matched a passing one; 0.5 us as loop.
optran 0 0 0 0.5u 400u 20u
op
if abs(v(vout)-v(vref)) > 0.05 | v(xamp.xnetwork.gate1) > 0.6 | v(settle) > 0.1
  echo "operating point not found"
  let stop = no_operating_point
end
noise v(vout) vsig dec 20 1k 50k
* inoise_total integrates the output density divided by the gain at each frequency
let vn = 1e6*inoise_total
echo "vn_uvrms = $&vn"

* density at the comparator input, vout against vmid, for the model's decision band
* vmid carries the noise of vref, which the OTA's filtered reference does not, so the
* difference is taken. The model bench integrates it up to the comparator's bandwidth
* and takes the gain from vin as the ratio of the two spectra.
noise v(vout,vmid) vsig dec 20 10 10meg
let vout_total = 1e6*onoise_total
echo "vout_vmid_10hz_10mhz_uvrms = $&vout_total"
setplot previous
set wr_singlescale
set wr_vecnames
wrdata amp_noise_density.txt onoise_spectrum inoise_spectrum
.endc

.end
