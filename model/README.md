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
G k (A(1+m))^n. Vn is G times the root sum of squares of vn_det and vn_amp. BER =
0.5 exp(-SNR/2), which is 9.2e-4 at 11 dB.

The transistor amplifier's levels are not centred on vmid. Their centre lies 43 mV below vmid
at 2% ASK and 6.9 mV below at 0.6% in the model bench's chain cases at tt, a shift that grows
with the swing. The model bench therefore also runs the transistor chain at 0.6% (tin levels
from the detector law, since the carrier stage runs at 2% only), fits centre = c swing^p
through the two points, and places the levels about that centre when it computes Vs.

| figure at -28 dBm, tt (model, CI run of commit 0b04f4c) | 2% ASK | 0.6% ASK |
|---|---|---|
| vamp swing | 189 mV | 56.7 mV |
| centre of the levels against vmid (transistor chain) | -43.3 mV | -6.9 mV |
| Vn at the comparator input | 1.085 mV | 1.085 mV |
| SNR | 32.5 dB | 25.7 dB |
| BER | 4.3e-390 | 7.6e-82 |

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
equation, with the centre law, from 0.3% to 2% ASK at -28 dBm and from -40 to -26 dBm at 2%.
Over both sweeps the equation's BER stays below 1e-15 (18.6 dB at -40 dBm, 20.7 dB at 0.3%;
`python3 -m achtag.ber` on the model bench's printout of the CI run of commit 0b04f4c, 6.5
CPU minutes). The centre law is fitted at 0.6% and 2% and is extrapolated below 0.6%.

Because those error rates cannot be simulated, the equation is checked at SNRs of 6 to 12 dB
with seeded transients of the model, each of 20000 random Manchester bits. Band-limited
Gaussian noise (1 to 50 kHz, numpy seed, PWL through a file source) is added between the
amplifier and the comparator, and dout is sampled at the centre of each half-bit. A bit is
counted right only when both of its halves are. Two series were run: 2% ASK with the noise
raised to the SNR wanted, and the model's own noise (1.085 mV) with the ASK index lowered
to it.

| SNR | equation | 2% ASK, noise raised | own noise, index lowered |
|---|---|---|---|
| 6 dB | 6.8e-2 | 7.9e-2 | 0.61 (m = 0.052%) |
| 8 dB | 2.1e-2 | 3.8e-2 | 0.33 (m = 0.064%) |
| 10 dB | 3.4e-3 | 1.2e-2 | 8.7e-2 (m = 0.079%) |
| 12 dB | 1.8e-4 | 3.6e-3 | 6.8e-3 (m = 0.097%) |

With the noise raised, the sampled receiver errs more often than the equation says, by 1.2
times at 6 dB and 20 times at 12 dB. The high-pass droops each level before the sample, most
after two equal half-bits (100 us against a time constant of 84 us), so the distance at the
decision is less than half the midband swing. With the model's own noise the error rate is
measurable only where the swing (4.9 to 9.2 mV) is about the comparator's hysteresis
(7.9 mV), and there the hysteresis rather than the noise decides. The transients cost about
6.5 to 8 CPU minutes and the whole target about 27, most of it the carrier stage.

## Limits

The model is linear from venv to vamp up to its saturation 0.1 V from either rail, which is
not fitted to the OTA's output range. The comparator's delay
does not depend on its overdrive. The detector law is fitted at -28 dBm between the two ASK
levels, so its use at other powers (`make ber`) is an extrapolation.
