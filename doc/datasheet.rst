achtag-demod ASK receiver
=========================

achtag-demod is a tag-to-tag ASK receiver for battery-less condition-monitoring
tags, in IHP SG13G2. It decodes Manchester-coded 2% ASK at 10 kbps from a
915 MHz carrier of -28 dBm, draws about 1.2 uA from 1.2 V in receive mode,
and decides its first correct bit within 200 us of enable when the first
envelope change after the release of settle moves dout. On a stream whose
envelope holds across release the level of a changed bit, that bit can be
lost, and the first correct bit then comes one bit later, past the 200 us
limit. A production tester checks it through the tin pin without an RF
source. The IP is an analog macro (demod) with its controller demod_ctrl in
SystemVerilog.

An NMOS voltage doubler with threshold-cancelling gate bias turns the carrier
into an envelope (venv). A capacitive-feedback amplifier with a balanced
pseudo-resistor raises the ASK step about 41 times, and a continuous-time
comparator with about 8 mV of hysteresis slices it into dout. A fast-settle
switch holds the amplifier for the first 50 us after enable. A self-biased
current reference with power-down feeds every block.

Block diagram
-------------

::

            off-chip            demod                                              demod_ctrl
  50 ohm --[L-match]-- rf --> envdet --venv--> bbamp --vamp--> comparator --dout--> synchroniser, edge counter --> done, pass
  source   Q = 30      1 pF     ^  Ro, Co       ^  Cg/Cf = 40    ^ vmid             settle timer --> en, settle, test_en
                                |               |  pseudo-R      |
                tin --> inject (test_en)        +---- bias (en) -+---- currents, vref, doubler bias

Pins
----

.. list-table:: demod
   :header-rows: 1

   * - pin
     - direction
     - description
   * - rf
     - input
     - carrier from the off-chip L-match; the pad, ESD and package add about 1 pF
   * - tin
     - input
     - test injection, driven by the tester through at most 1 kohm; at most 0.75 V
   * - en
     - input
     - high: receive or test; low: power-down
   * - settle
     - input
     - high: fast-settle switch closed, vmid filter bypassed
   * - test_en
     - input
     - high: injection switch closed and doubler bias off
   * - dout
     - output
     - high when the carrier amplitude is high, from the first envelope change
       after the release of settle that moves it; until then it keeps the state
       that it held during settle; low in power-down
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

.. list-table:: demod_ctrl
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - the tag's 100 kHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - rx_req, test_req
     - input
     - receive and test requests, synchronous to clk
   * - dout
     - input
     - from demod, asynchronous, through a two-flop synchroniser
   * - en, settle, test_en
     - output
     - to demod through sg13g2_buf_1 or larger
   * - dout_sync
     - output
     - synchronised dout
   * - done, pass
     - output
     - test-mode result, held until the next mode change

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - carrier
     - 915 MHz, -28 dBm available from a 50 ohm antenna
   * - modulation
     - 2% ASK, m = (Amax - Amin)/(Amax + Amin), Manchester at 10 kbps, a 1 rising at mid-bit
   * - off-chip match
     - shunt 8.7 pF on the antenna side, series 30.4 nH with Q = 30
   * - clock
     - 100 kHz on clk

Operation
---------

rx_req raises en at the next clock edge. demod_ctrl holds settle high for five
clock cycles (50 us) after en rises and after every change of en or test_en.
While settle is high the amplifier's output sits at vmid and dout carries no
data, keeping the state that the comparator's hysteresis leaves it in. After
release the amplifier recentres through its high-pass corner, at 2.5 times its
steady rate until a timer in the bias block ends the release boost 53 to 61 us
after release, and dout follows the carrier's Manchester stream from the first
envelope change that moves it. When that change comes before the first checked
window of the first bit whose mid-bit transition follows release, that bit is
decided within 145 us of release (195 us from en), and the bits after it
follow with a delay from envelope edge to dout edge of at most 3.6 us at the
corners and 4.6 us over the mismatch samples. en low puts every block into
power-down with dout low.

The change comes too late when the bit after release differs from the bit
before it and the mid-bit edge that set the level of its first half came
before release. vamp then stays near vmid through that first half, and if dout held the
other level during settle, the bit is lost and the first correct bit comes one
bit later. With each half-bit checked from 10 us after its start to 5 us
before its end, this can happen for a release anywhere from 50 us before the
start of such a bit to 10 us into it, with the first correct bit up to 295 us
after en. The chain runs two such cases at every corner: the first correct
bit comes at 290 us for a release 5 us after the mid-bit edge and at 245 us
for a release at the boundary.

Electrical characteristics
--------------------------

Figures over the four sign-off corners (tt: 1.2 V, 27 C; ss_cold: 1.08 V,
-40 C; ss_hot: 1.08 V, 85 C; ff_hot: 1.32 V, 85 C, with slow or fast
passives at the slow and fast corners) and over eight mismatch samples of the
OTA input pair, the Cg/Cf ratio and the comparator at tt and at ss_hot. Typical
is tt. Transistor figures simulate every analog block from its extracted
layout (Magic, capacitance only, fingers merged). Model figures come from
the Verilog-A model with parameters from transistor benches at tt in the same
run. Every figure is from the CI run of commit 92347ba (``.ci/run``, which
calls ``signoff run`` on signoff/bbamp.toml, the four other block
configurations and signoff/demod.toml). The run of commit 0f6c8e4, before the
layout changes of 92347ba, read every figure within 0.2%, or within 0.22 mV
on the centres and offsets. Rows marked goal are stretch goals and not
guaranteed.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 14

   * - parameter
     - conditions
     - least
     - typical
     - greatest
     - unit
     - limit
   * - Receive current
     - tt, 1.2 V, 27 C
     - -
     - 1.18
     - -
     - uA
     - at most 2.5 (budget 1.25)
   * - Power-down current
     - ff, 1.32 V, 85 C
     - -
     - 37.82
     - -
     - nA
     - at most 100
   * - Receive current
     - every corner
     - 0.98
     - 1.18
     - 1.53
     - uA
     - at most 2.5
   * - Centre of vamp's levels against vmid, 2% ASK
     - every corner, ten cases
     - -18.36
     - -12.12 to -2.535
     - -0.64
     - mV
     - -20 to 20
   * - Centre of vamp's levels with mismatch
     - tt, 8 samples
     - -20.46
     - -
     - 5.27
     - mV
     - -20 to 20, missed on sample 6
   * - Centre of vamp's levels with mismatch
     - ss, 1.08 V, 85 C, 8 samples
     - -18.71
     - -
     - 5.34
     - mV
     - -20 to 20
   * - Payload bit errors at 20% ASK
     - every corner, both polarities
     - 0
     - 0
     - 0
     - bits
     - 0
   * - Payload bit errors, chain from tin
     - every corner, ten cases
     - 0
     - 0
     - 0
     - bits
     - 0
   * - Payload bit errors with mismatch
     - tt, 8 samples
     - 0
     - -
     - 0
     - bits
     - 0
   * - First correct bit after en
     - every corner, worst of the five phases whose first bits repeat
     - 194.5
     - 194.5
     - 194.5
     - us
     - at most 200
   * - First correct bit after en, level held across release
     - every corner, release 5 us after a mid-bit edge, next bit different, worse polarity
     - 290
     - 290
     - 290
     - us
     - at most 200, missed
   * - First correct bit after en, level held across release
     - every corner, release at a boundary between two different bits, worse polarity
     - 245
     - 245
     - 245
     - us
     - at most 200, missed
   * - First correct bit after en with mismatch
     - tt, 8 samples, phases 99.5 and 80 us
     - 194.5
     - -
     - 194.5
     - us
     - at most 200
   * - First correct bit after en with mismatch
     - ss, 1.08 V, 85 C, 8 samples, phases 99.5 and 80 us
     - 194.5
     - -
     - 194.5
     - us
     - at most 200
   * - Envelope edge to dout edge after release
     - every corner
     - 2.12
     - 2.94
     - 3.91
     - us
     - at most 8
   * - Envelope edge to dout edge with mismatch
     - tt, 8 samples
     - 2.27
     - -
     - 3.33
     - us
     - at most 8
   * - Envelope edge to dout edge with mismatch
     - ss, 1.08 V, 85 C, 8 samples
     - 3.11
     - -
     - 4.46
     - us
     - at most 8
   * - Amplifier input noise, 1 to 50 kHz
     - ss, 1.08 V, 85 C
     - -
     - 35.20
     - -
     - uVrms
     - at most 60
   * - Amplifier phase margin, amplifying
     - every corner
     - 82.94
     - 82.94
     - 91.03
     - deg
     - at least 45
   * - Amplifier phase margin, settle closed
     - every corner
     - 64.21
     - 68.72
     - 70.31
     - deg
     - at least 45
   * - Amplifier high-pass corner
     - every corner
     - 1.63
     - 2.12
     - 2.80
     - kHz
     - 0.8 to 3
   * - Bias within 10% after en
     - every corner
     - 12.90
     - 12.90
     - 16.11
     - us
     - at most 50
   * - Bias within 10% after a 20 us supply ramp
     - every corner
     - 22.12
     - 22.12
     - 25.57
     - us
     - at most 50
   * - Bias, vref, vmid, doubler bias within 0.2% after en
     - every corner
     - 34.34
     - 37.23
     - 46.00
     - us
     - at most 50
   * - Bias, vref, vmid, doubler bias within 0.2% after the ramp
     - every corner
     - 45.64
     - 48.73
     - 61.04
     - us
     - at most 50, missed at ss_cold (57.05) and ss_hot
   * - Transfer from tin to venv
     - every corner
     - -9.63
     - -9.55
     - -9.55
     - dB
     - -10.54 to -8.54
   * - Comparator hysteresis
     - every corner
     - 7.47
     - 8.42
     - 10.00
     - mV
     - 5 to 15
   * - Model against transistors, vamp swing at 2% ASK
     - tt
     - -
     - -0.369
     - -
     - dB
     - -1.5 to 1.5
   * - Model SNR at the comparator, 0.6% ASK
     - tt, -28 dBm, noise from 10 Hz to 442 kHz
     - -
     - 21.01
     - -
     - dB
     - at least 11 (goal)
   * - First correct bit after en (goal)
     - every corner, worst of the five phases whose first bits repeat
     - 194.5
     - 194.5
     - 194.5
     - us
     - at most 100 (goal)

The amplifier alone on its extracted layout reads 35.7 uVrms of input noise
from 1 to 50 kHz at ss_hot (signoff/bbamp.toml, same run), and the other four
blocks alone on theirs read the rows of their own configurations (see the
README). The figures below
are printed by the same benches beside the rows and carry no limit.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 10

   * - parameter
     - least
     - typical
     - greatest
     - unit
   * - Carrier at rf, -28 dBm
     - 103.5
     - 105.2
     - 105.3
     - mV
   * - Envelope DC level at venv
     - 54.04
     - 70.23
     - 90.25
     - mV
   * - Envelope 2% ASK step
     - 3.64
     - 4.365
     - 4.93
     - mV
   * - Envelope time constant
     - 0.143
     - 0.424
     - 0.424
     - us
   * - Amplifier midband gain, vin to vout
     - 31.51
     - 31.60
     - 31.64
     - dB
   * - Amplifier low-pass corner
     - 71.2
     - 103.6
     - 114.8
     - kHz
   * - vamp swing, 2% ASK
     - 119.3
     - 157.5 to 158.7
     - 182.6
     - mV
   * - Centre of vamp's levels against vmid, 2% ASK
     - -18.36
     - -12.12 to -2.535
     - -0.64
     - mV
   * - Comparator offset (no mismatch)
     - -0.160
     - -0.067
     - -0.029
     - mV
   * - Comparator delay, dout rising, 10 mV overdrive
     - 1.32
     - 1.45
     - 1.67
     - us
   * - Comparator delay, dout falling, 10 mV overdrive
     - 1.68
     - 2.06
     - 2.35
     - us
   * - Charge drawn in the first 200 us after en
     - 261.4
     - 307.4
     - 404.8
     - pC
   * - Centre of vamp's levels against vmid, 20% ASK
     - -188.0
     - -143.3 to 56.1
     - 81.85
     - mV

Typical curves
--------------

.. figure:: chain_tt.png

   Chain at tt with every block extracted: venv, vamp against vmid and
   dout, rising preamble with a mid-bit edge 0.5 us before release
   (``python3 -m achtag.plot chain`` on that case's trace from the CI run of
   commit 92347ba, as ``make plots`` does after ``make chain``).

.. figure:: amp_curves.png

   Amplifier at tt, extracted: closed-loop response from vin and
   input-referred noise density (benches/amp_curves.sp at tt on the circuits of commit 247a44f, plotted as ``make plots`` does).

.. figure:: ber.png

   SNR at the comparator input from the model at tt, against ASK index at
   -28 dBm and against available power at 2% ASK, with the 11 dB line at which
   0.5 exp(-SNR/2) gives a bit error rate of 1e-3. The curves cross it at
   0.220% and -40.7 dBm. The third panel compares the equation with seeded
   transients of the model (``python3 -m achtag.ber`` on the model bench's log
   of the CI run of commit 247a44f, the second step of ``make ber``).

.. figure:: bbamp_layout.png

   The drawn amplifier: ota (left) and bbamp_network (right)
   (``make layout-plot``).

.. figure:: envdet_layout.png

   The drawn doubler, envdet, 143 x 45.5 um (``make layout-plot``).

.. figure:: inject_layout.png

   The drawn test path, inject, 143 x 16 um, which abuts envdet's south
   edge (``make layout-plot``).

.. figure:: comparator_layout.png

   The drawn comparator, 96 x 41 um (``make layout-plot``).

.. figure:: bias_layout.png

   The drawn bias block, 331 x 150 um, with the core resistor array along
   its bottom (``make layout-plot``).

Test-mode procedure
-------------------

The tester needs no RF source. It drives tin and reads done and pass.

1. Hold rst_n high, with clk running at 100 kHz.
2. Drive tin with a 5 kHz square wave of 15 mV peak to peak about 0.21 V,
   through a source of 1 kohm or less.
3. Raise rx_req and test_req together, or test_req alone while receiving.
   test_en closes the injection switch and turns the doubler's bias off, and
   settle holds the amplifier for 50 us.
4. After release demod_ctrl counts dout edges for 100 cycles (1 ms).
5. Read done and pass 1.06 ms after the request or later. pass is high when
   8 to 12 edges were counted. The stimulus gives 10.

Through the injection divider (nominal 1/3, -9.63 to -9.55 dB over corners) the
stimulus is 5 mV peak to peak at venv, and about 200 mV at vamp. No stimulus,
a dead amplifier or comparator, or a stimulus at half or twice the rate gives
no pass. Lowering test_req resettles the amplifier and clears done and pass.

Known limitations
-----------------

- After a 20 us supply ramp the bias, vref, vmid and the doubler's gate bias
  settle to 0.2% in 57.0 us at ss, 1.08 V, -40 C and 61.0 us at ss, 1.08 V,
  85 C on the extracted receiver, past the 50 us limit (48.7 us at tt). The
  reference itself is within 10% in 25.6 us at worst, and after en with the
  supply up everything settles within 46.0 us.
- The carrier at rf is about 104 mV at -28 dBm, so venv is 52 to 88 mV with a
  2% step of 3.5 to 4.8 mV over corners.
- The chain's carrier stage reads the 2% step 3.2% below longer holds at tt
  and, on the slowest mismatch sample of an earlier revision, 7.3% above them,
  because venv is still settling within its holds.
- On two mismatch draws at ss_cold outside the sign-off's samples vamp's
  levels centre 28.8 and 40.4 mV below vmid, past the 20 mV of the centre
  rows, though every bit decodes and the slowest dout edge comes within
  4.1 us.
- The receive current is taken without carrier, where dout rests high. With
  dout low the comparator's second stage adds about 70 nA.
- The first correct bit comes at 194.5 us at the worst of the chain's five
  stream phases, whose first bits repeat so that an envelope edge follows
  release before any checked window. When the bit after release differs from
  the bit before it and the level was set before release, the first correct
  bit comes one bit later: 290 us for a release 5 us after the mid-bit edge and
  245 us for a release at the boundary, past the 200 us limit, and by the
  decoding rule up to 295 us over release positions. No receiver that starts at en can decide a bit
  whose level was set before en, so a release 0 to 10 us into such a bit misses
  200 us whatever the circuit. The stretch goal of 100 us is met only when the
  stream is aligned with release.
- vamp's two levels are centred up to 18.2 mV below vmid at 2% ASK (at
  ss_cold), a shift that grows faster than the swing. At 20% ASK, where the
  amplifier clips, the centre lies between -187.5 and +81.6 mV of vmid over
  the corners and both polarities, and every bit decodes. The model's SNR includes the
  shift at 2%.
- At two crossings of the operating ranges the high-pass corner leaves its
  0.8 to 3 kHz window (3.37 kHz at ff, 1.32 V, -40 C and 4.74 kHz at ss with
  fast passives, 1.08 V, -40 C), and at fast transistors with slow passives,
  1.32 V, 85 C the bias settles to 0.2% in 80 to 85 us instead of 50 us
  (``make crossings`` on the extracted receiver, commit c8aa934). The chain
  was not run at these crossings.
- The whole receiver fed from the carrier was run at tt for the first bit
  only, on an earlier revision with only the amplifier drawn. On the
  extracted receiver that run stops at the logic's first clock edge, 10 us
  into the run, with no bit decided (design notes, Receive mode from the
  carrier).
- Noise figures are estimates from .noise. ngspice's devices are silent in
  transient, so the transistor chain runs carry no noise.
- The model's SNR takes the noise at the comparator over the band that
  reaches its decision, 10 Hz to 442 kHz at tt (2.23 mV rms). The 1 to 50 kHz
  input noise of the amplifier row covers less than half of it in rms.
- rx_req and test_req must be synchronous to clk.
- The logic was timed with the platform's nominal parasitics at both corners,
  and its GDS was not run through DRC or LVS.

Source of the figures
---------------------

The electrical characteristics and the chain plot come from the CI run of
commit 92347ba on a clean clone (2026-12-26, ``SIGNOFF PASS`` on the five
block configurations and ``SIGNOFF OPEN`` on signoff/demod.toml, whose failed
items all stand in signoff/pending), with every block extracted. The
amplifier curves come from benches/amp_curves.sp at tt on the circuits of
commit 247a44f (the commands of ``make plots``), with the other blocks on
their schematics, and the SNR and bit error rate record from ``python3 -m
achtag.ber`` on the model bench's log of the CI run of commit 247a44f (the
second step of ``make ber``); neither was made again on the drawn blocks. The
layout pictures come from ``make layout-plot``. The
crossings in the known limitations come from ``make crossings`` at commit
c8aa934, every block extracted. The design notes
record every run outside CI with its command.
