# Receiver model

demod_model is an event-free Verilog-A model of the receiver. It has one module for each
analog function (achtag_envdet, achtag_bbamp, achtag_comparator in demod_model.va), joined
in the SPICE subcircuit demod_model (demod_model.spice). Every state is a continuous
variable with a time derivative, so the model compiles with OpenVAF and runs in any ngspice
analysis. `make model` writes build/model/demod_model.osdi, and a deck loads it with
`pre_osdi` in its .control block, so that no other bench loads it.

| pin | description |
|---|---|
| carrier | node whose voltage is the carrier's peak amplitude at rf, in volts |
| tin | test pin, sensed without load |
| en, settle, test_en | controls, switching at half supply |
| dout | comparator output, vss to vdd |
| vamp | amplifier output |
| vdd, vss | supply |

## Equations

The detector follows a power law of the carrier amplitude A in receive mode, and the
injection divider in test mode, through one time constant:

    tau_env d(venv)/dt = en (1 - test_en) law_k A^law_n + test_en inject_ratio tin - venv

The amplifier holds the input level h on Cg and amplifies the difference with an inverting
midband gain G and a low-pass pole. While settle is high, or en low, h follows venv at the
loop's gain-bandwidth G w_lp, as the fast-settle switch does, so vamp sits at vmid. After
release the output recentres through the high-pass pole.

    dh/dt = (w_hp + reset G w_lp) (venv - h)
    dy/dt = w_lp (-G (venv - h) - y)
    vamp  = vmid + y, saturating 0.1 V from either rail

The comparator is a bistable state s with positive feedback of the hysteresis, which trips
where vamp - vmid crosses offset - hysteresis/2 (dout rises) and offset + hysteresis/2
(dout falls). dout follows s through a first-order lag whose time constant is the measured
delay divided by ln 2, and is held low while en is low.

    tau_latch ds/dt = 0.5 (1 + tanh((offset - (vamp - vmid) + hysteresis (s - 0.5)) / trip_width)) - s

The detector's noise (vn_det at venv) and the amplifier's input-referred noise (vn_amp) are
white sources whose density gives their rms in 1 to 50 kHz. They act only in .noise, since
ngspice's devices are silent in transient.

## Parameters

Each parameter comes from a transistor bench at the corner that the model bench runs at.
The values below are from `signoff sim signoff/demod.toml model --corner tt`, with the
amplifier extracted and the other blocks on their schematics, and are the subcircuit's
defaults.

| parameter | bench and figures | fit | tt |
|---|---|---|---|
| law_n, law_k | carrier: rf_peak_mv (at A(1-m)), venv_dc_mv, venv_step_mv, m = 2% | n = ln(1 + step/dc) / ln((1+m)/(1-m)), k = dc / A_low^n | 1.584, 2.461 |
| tau_env | carrier: env_tau_us | as printed | 0.352 us |
| inject_ratio | inject: transfer_db | 10^(dB/20) | 0.3329 |
| gain, f_hp, f_lp | loop: gain_db, hp_khz, lp_khz | poles whose peak and 3 dB edges match the bench | 41.22, 1.902 kHz, 177.9 kHz |
| vmid_level | chain case of the model bench: mean of vmid after release | as measured | 0.528 V |
| hysteresis, offset | comparator: hysteresis_mv, offset_mv (of vamp - vmid) | as printed | 7.86 mV, -0.28 mV |
| delay_rise, delay_fall | comparator: delay_rise_us, delay_fall_us (10 mV overdrive) | as printed | 1.13 us, 1.48 us |
| vn_amp | amp_noise: vn_uvrms | as printed | 25.1 uV |
| vn_det | envdet_noise: vn_uvrms | as printed | 8.03 uV |

The loop bench reads its corners 3 dB below the peak of a two-pole response, so the fitted
midband gain lies 20 log10(1 + f_hp/f_lp) above gain_db, and the poles lie just outside the
printed corners. envdet_noise is a .noise run of the biased doubler at zero carrier, loaded
by the amplifier, the bias block and the comparator. .noise linearises about the operating
point, so it cannot include a carrier, and the figure is the detector's noise at rest.

## SNR and bit error rate

The model states SNR = (Vs/Vn)^2 at the comparator input. Vs is the smaller distance from an
ASK level to the trip point (vmid plus the offset), with the levels G k (A(1-m))^n and
G k (A(1+m))^n placed about the centre law below. BER = 0.5 exp(-SNR/2), which is 9.2e-4 at
11 dB.

Vn is the rms of vamp against vmid over the decision band, from 10 Hz to the comparator's
bandwidth. The amplifier's part is amp_noise's .noise density at v(vout, vmid), which holds
the band-pass of the transistor amplifier and the noise that vref puts on vmid. The
detector's part is envdet_noise's density at venv times the amplifier's gain, taken as the
ratio of amp_noise's density at vout against vmid to its input-referred density. Both
benches sweep 10 Hz to 10 MHz at 20 points a decade, and the model bench checks that each
density integrates to the total that ngspice printed for it.

The band ends at 1/(2 t_d), with t_d the shorter of the comparator's two delays (442 kHz at
tt). The comparator's input pair charges its latch nodes with a current set by the input
until the latch flips, so it averages its input over about its delay, and an average over
t_d passes white noise as a band of 1/(2 t_d) would. A noise excursion that flips the
comparator overdrives it by little, so the delay at 10 mV of overdrive applies. Below 10 Hz
the density is flat at 9.3 uV/sqrt(Hz) at tt, and the part left out adds under 0.1% to Vn.

The input-referred figures of 1 to 50 kHz (vn_amp, vn_det and the noise row) miss most of
this noise. Below 1 kHz, where the amplifier's gain falls, vamp still carries a flat
9.3 uV/sqrt(Hz), about 0.3 mV rms. That is the size of kT/Cf for the 50 fF feedback
capacitor, so it is most likely the pseudo-resistor's noise (the contributions of single
devices were not listed). Above 50 kHz the band runs on to the amplifier's low-pass at
178 kHz.
The model bench prints both figures, and the SNR with each (snr_0p6_db with the decision
band, which row model_snr_stretch reads, and snr_0p6_1k_50k_db).

The transistor amplifier's levels are not centred on vmid. Their centre lies 43 mV below
vmid at 2% ASK and 6.9 mV below at 0.6% in the model bench's chain cases at tt, a shift that
grows with the swing. The model bench therefore also runs the transistor chain at 0.6% (tin
levels from the detector law, since the carrier stage runs at 2% only), fits
centre = c0 + a swing^1.5 through the two points, and places the levels about that centre
when it computes Vs. c0 and a may take either sign, and a centre may be zero.

| figure at -28 dBm, tt (model) | 2% ASK | 0.6% ASK |
|---|---|---|
| vamp swing | 189.1 mV | 56.7 mV |
| centre of the levels against vmid (transistor chain) | -43.3 mV | -6.9 mV |
| Vn at the comparator input, decision band (10 Hz to 442 kHz) | 2.28 mV | 2.28 mV |
| Vn at the comparator input, 1 to 50 kHz figures | 1.085 mV | 1.085 mV |
| SNR, decision band | 26.09 dB | 19.24 dB |
| SNR, 1 to 50 kHz figures | 32.55 dB | 25.70 dB |
| BER, decision band | 2.5e-89 | 2.9e-19 |

The centre law reads c0 = +0.35 mV and a = -0.598 V^-0.5. Of the 2.28 mV, the amplifier
gives 2.17 mV and the detector 0.70 mV. The figures are from
`signoff sim signoff/demod.toml model --corner tt`, with the amplifier extracted and the
other blocks on their schematics.

## Model bench

The model bench (`python3 -m achtag.model`) runs the carrier stage, loop, amp_noise,
comparator, inject and envdet_noise benches side by side at its corner, one ngspice thread
each (MODEL_WORKERS bounds how many run at once), fits the parameters, and then runs one
injection-driven chain case on the transistors (rising preamble, aligned phase). The model
gets the same tin stream, and en and settle at the instants that the transistor run saw,
through kit buffers. The transistor chain runs in test mode, so amp_error_db compares it
with the model in test mode. A second model run from the carrier at A(1 -/+ m) goes through
the detector law and is printed as amp_error_carrier_db. Both swings are measured as the
chain bench measures them, from window means over the payload.

| figure at tt | value |
|---|---|
| transistor_swing_mv (extracted amplifier, other blocks schematic) | 174.5 |
| model_swing_mv, test mode | 170.9 |
| model_carrier_swing_mv | 171.1 |
| amp_error_db (row model_match, 1.5 dB) | -0.18 |
| amp_error_carrier_db | -0.17 |

Other benches can use the model through achtag.model: `block_parameters` runs only the
block benches asked for and returns the fitted parameters, and `spice_lines` returns the
`pre_osdi` line and the subcircuit's include and instance. Parameters left out keep the
defaults above (indexing the parameters by name gives the value that the model runs with),
so a test-mode bench needs only inject, loop and comparator.

## Bit error rate records

`make ber` runs the model bench at tt, then `python3 -m achtag.ber` on its printout, and
writes build/ber/ber.csv and build/ber/ber.png (copied to doc/ber.png). It evaluates the SNR
equation with the decision-band noise and the centre law, from 0.1% to 2% ASK at -28 dBm
and from -46 to -26 dBm at 2%, and plots the SNR against both with the 11 dB line at which
the equation gives a bit error rate of 1e-3. It prints where each curve crosses that line,
found by bisection.

| figure (model at tt, decision band) | value |
|---|---|
| snr_11db_index_pct, ASK index at -28 dBm for 11 dB | 0.188% |
| snr_11db_power_dbm, available power at 2% ASK for 11 dB | -41.0 dBm |

With the 1 to 50 kHz figures the same crossings would lie at 0.086% and -45.3 dBm. The
centre law is fitted at 0.6% and 2% and is extrapolated below 0.6%, and the detector law,
fitted at -28 dBm, is extrapolated to other powers.

The equation is checked at SNRs of 6 to 12 dB with seeded transients of the model, each of
20000 random Manchester bits. Gaussian noise (numpy seed, PWL through a file source, sampled
at 1 MHz) is shaped by the model's band-pass, cut to the decision band, and added between
the amplifier and the comparator. dout is read at the centre of each half-bit, and a bit is
counted right only when both of its halves are. Two series are run: 2% ASK with the noise
raised to the SNR wanted, and the model's own noise (2.28 mV) with the ASK index lowered to
it.

| SNR | equation | half-bit estimate | 2% ASK, noise raised | own noise, index lowered |
|---|---|---|---|---|
| 6 dB | 6.8e-2 | 9.2e-2 | 2.9e-2 | 1.7e-3 (m = 0.102%) |
| 8 dB | 2.1e-2 | 4.4e-2 | 1.05e-2 | 1.5e-4 (m = 0.127%) |
| 10 dB | 3.4e-3 | 1.7e-2 | 3.4e-3 | 0 of 19991 (m = 0.159%) |
| 12 dB | 1.8e-4 | 5.0e-3 | 3.0e-4 | 0 of 19991 (m = 0.198%) |

The half-bit estimate (`sampled_ber`) is what the transients would count if every sample saw
all of the noise. It takes the distance at each sample from the model's band-pass over a
seeded stream and averages 1 - (1 - Q(d1/s))(1 - Q(d2/s)) over the bits. It lies above the
equation for two reasons. dout is read twice in each bit, and the high-pass (84 us) droops a
level before it is read, so the distance at a sample runs from 0.53 to 1.21 of the midband
distance, lowest at the second of two equal half-bits. With noise of 1 to 50 kHz, as the
record used before the decision band, the transients counted 7.9e-2, 3.8e-2, 1.2e-2 and
3.6e-3, within a factor of 1.4 of this estimate. A decision that samples once per half-bit
has no window over which excursions add up, so the estimate needs no more than that.

With noise over the decision band the transients fall 3 to 16 times below the estimate and
near the equation. The model's comparator latches within 10 ns, but dout follows the latch
through a lag of delay/ln 2 (1.63 us for the rising edge, a 98 kHz pole), so an excursion
shorter than about the delay never reaches dout. That lag passes 46% of the decision band's
noise power, and with the noise scaled by it the estimate reads 2.3e-2, 7.4e-3, 1.6e-3 and
1.7e-4, within a factor of 2.2 below the transients. With the model's own noise the swing
(9.7 to 18.7 mV) lies close to the comparator's hysteresis (7.9 mV), which then decides
rather than the noise, and the equation does not apply there. The record costs about
10 CPU minutes (455 s user and 134 s system, two transients at a time), and the model bench
another 10 (616 s).

## Limits

The model is linear from venv to vamp up to its saturation 0.1 V from either rail, which is
not fitted to the OTA's output range. The comparator's delay does not depend on its
overdrive, and its input noise is not counted in Vn. The top of the decision band is an
estimate of how fast the transistor comparator averages its input. Ending it at the
model's own output lag (about 154 kHz of noise bandwidth) would raise the SNR by 2.6 dB at
tt, and leaving it open to 10 MHz would lower it by 0.9 dB. The detector law is fitted at
-28 dBm between the two ASK levels, so its use at other powers (`make ber`) is an
extrapolation.
