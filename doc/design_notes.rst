Design notes
============

These notes record how the first cut of the receiver was sized and which
failures were met on the way. Figures are from the schematic, with the kit's
models and estimated wire loads, unless a line says otherwise. The run that
made each table is named above it.

Amplifier
---------

Noise-limited sizing of gm1
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input-referred thermal noise of the subthreshold folded-cascode OTA over a
band B is

.. math::

   V_n^2 = \frac{4kT\,B\,(1+m)}{\kappa\, g_{m1}} \left(\frac{C_g + C_f + C_{in}}{C_g}\right)^2

where m = 1.08 is the excess noise of the folding branch at an input to cascode
current ratio of 5 ("Design of a Backscatter-Based Tag-to-Tag System",
Section III.B, equations 6 to 8) and the bracket is the capacitive noise gain
(about 1.15).

The SNR of 11 dB, which gives a bit error rate of 1e-3 through
BER = 0.5 exp(-SNR/2), does not bind. With the smallest ASK step at the
detector (4 mV peak to peak, so Vs = 2 mV at the amplifier input) it allows
Vn up to 563 uV, which needs gm1 of only 9 nS at 85 C. The 0.6% stretch case
needs 0.1 uS. As in the paper's equation 9, the SNR bound lies far below the
gm1 that is chosen.

The amplifier noise limit of 60 uVrms binds. The budget gives 25 uV of it to
OTA thermal noise at ss_hot (358 K, B = 49 kHz, kappa = 0.7), which needs
gm1 of at least 4.6 uS, 6.1 uS with the noise gain, and about 7 to 8 uS with
folding devices in moderate inversion. Each input device carries 0.35 uA,
which gives gm1 = kappa I / UT of about 8 uS at 85 C. The input pair is
40/2 um (80 um2 each) for flicker noise.

Current split
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - reason
   * - input pair
     - 2 x 0.35 uA
     - gm1 for the noise limit
   * - cascode branches
     - 2 x 75 nA
     - ratio 4.7 to the input devices, which sets the excess noise m against
       the phase margin
   * - reference and cascode bias
     - 50 nA and 25 nA
     - ibias_ota from the bias block, and the PMOS cascode bias
   * - pseudo-resistor bias
     - 10 nA
     - ipr from the bias block, shared by three replica cells

The folding stage is a self-cascode NMOS mirror, so the cascode branch
current is a PMOS copy of ibias_ota and holds 73 to 75 nA at every corner.

Feedback element and reference filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The high-pass element is two balanced PMOS pairs (0.15/1 um). Each pair has
its wells and sources on its middle node and its gates held one replica Vsg
below that node, so it conducts alike in both directions and does not rectify
the swing. The OTA's non-inverting input is an internal node (vfilter) with
4 pF, fed from vref through a pseudo-resistor and bypassed while settle is
high. The comparator takes vref through a 30 kohm link (vmid).

Decoding and wake
-----------------

The bench stream has a bit period of 100 us, and a 1 is a rising carrier
amplitude at mid-bit. Each half-bit is checked from 10 us after its start to
5 us before its end, and dout must hold the expected level over the whole
window. A bit is decided from its second half when that window closes, 95 us
into the bit. A payload bit counts as an error unless both of its halves hold.
The wake time is the decision time of the first correctly decided bit after
which every bit is correct in both halves, less the time of the en edge.

A tag cannot know its neighbour's bit phase. demod_ctrl therefore releases
settle 50 us after en (SETTLE_CYCLES = 5), and the chain bench runs each
release polarity twice: with the stream aligned to en, and with a bit starting
3 us before en, which puts a mid-bit edge 3 us before release. The worst case
lies near a phase of 90 us, where the bit whose second half straddles release
is lost and the next is decided 185 us after en plus the recovery time.
