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
folding devices in moderate inversion. The first cut gave each input device
0.35 uA, which gives gm1 = kappa I / UT of about 8 uS at 85 C. The input pair
is 40/2 um (80 um2 each) for flicker noise. The signed-off receiver ran it at
0.53 uA a device to speed the slowest dout edge after release. It now runs at
0.28 uA, within the receive budget, and the release boost of the pseudo-resistor
bias speeds that edge instead (see Bias).

Current split
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - branch
     - current
     - reason
   * - input pair
     - 2 x 0.28 uA
     - gm1 for the noise limit, within the receive budget
   * - cascode branches
     - 2 x 60 nA
     - ratio 4.7 to the input devices, which sets the excess noise m against
       the phase margin
   * - reference and cascode bias
     - 40 nA and 20 nA
     - ibias_ota from the bias block, and the PMOS cascode bias
   * - pseudo-resistor bias
     - 13 nA, and 52 nA in the nref diode, 2.5 times both from en until the
       release timer trips
     - ipr from the bias block, shared by three replica cells; the nref diode
       charges the gates of the nine sink stacks

The folding stage is a self-cascode NMOS mirror, so the cascode branch
current is a PMOS copy of ibias_ota. In the first cut, at 50 nA of ibias_ota,
it held 73 to 75 nA at every corner. The signed-off receiver ran ibias_ota at
75 nA (1.41 uA in the OTA, 1.89 uA in all at tt), and the cut to 40 nA brings
the OTA to about 0.75 uA and the receiver to 1.19 uA at tt (CI run of commit
247a44f), within the specification's budget of 1.25 uA (OTA 0.90, comparator
0.20, bias 0.15 uA, with the pseudo-resistor bias and the doubler replicas
counted in).

Feedback element and reference filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The high-pass element is two balanced PMOS pairs (0.15/1 um) in series, from
vg through centre to vout. Each pair has its wells and sources on its middle
node and its gates held one replica Vsg below that node, so that it conducts
alike in both directions. Two 5.8 um MIM units, from centre to vout and from
centre to vss, split vout's swing equally over the two pairs. The OTA's
non-inverting input is an internal node (vfilter) with 4 pF, fed from vref
through a pseudo-resistor and bypassed while settle is high. The comparator
takes vref through a 30 kohm link (vmid).

Centre of the levels
~~~~~~~~~~~~~~~~~~~~

At the amplifier's output swing of 150 to 200 mV each pair is current-limited,
at tens of picoamperes, in either direction. Its middle node follows the
higher terminal quickly through the forward device but returns only through
the limited one, and its gate bias follows the middle node up through the
replica and down through a sink of a few nanoamperes. Each cycle the charge of those nodes
is therefore pumped from vout while it is high into centre, which acts as
extra conduction in that direction. Because the element is current-limited
at that swing, only a large shift of the levels against vg balances even a
small pumped current, and the shift grows faster than the swing. The signed-off
receiver's levels sat 38 to 63 mV below vmid at 2% ASK. A square through the
chain's source impedance shows it twice as large as a sine of the same
amplitude, and an ideal resistor in the element's place leaves only a static
shift of about -9 mV at typical. That shift is the gate current of the OTA's
input pair through the element, since it halves with a resistor of half the
value.

The bench benches/centre.sp (``make centre``) drives the amplifier alone, with
the bias block and the comparator, from a 10 kHz square or sine through
278 kohm, and prints the centre of the two levels against vmid. The table
gives the centre at a peak-to-peak input of 4.4 mV (5.2 mV at ss_cold, 3.7 mV
at ff_hot, the corners' 2% steps). The first rows come from scratch copies of
that bench's netlist with one change each.

.. list-table:: Centre of the levels on the amplifier alone, mV
   :header-rows: 1

   * - amplifier
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - signed-off schematic, 1.05 uA tail
     - -22.6
     -
     -
     -
   * - same, ideal 1.6 Gohm resistors in place of the pairs
     - -8.7
     -
     -
     -
   * - signed-off layout, extracted
     - -46.6
     -
     -
     -
   * - extracted, follower and copy 0.15/1 um in place of 1/4 um
     - -36.0
     -
     -
     -
   * - extracted, that and the wiring of gate1/2 and middle1/2 deleted
     - -13.3
     -
     -
     -
   * - redrawn bias cells, follower 0.15/1 um, cut OTA
     - -13.8
     - -30.3
     -
     -
   * - drawn divider on centre, follower 0.3/1 um, ipr 10 nA
     - -11.0
     - -20.7
     - -7.5
     - -6.4

``make centre`` on the final circuit, after ipr went to 13 nA (amplifier
extracted, 32 runs), shows the shift growing with the
swing, and about twice as large for a square as for a sine:

.. list-table:: Centre of the levels on the amplifier alone, this design, mV (make centre)
   :header-rows: 1

   * - input, peak to peak
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1 mV square
     - -2.3
     - -1.4
     - -1.0
     - -2.8
   * - 1 mV sine
     - -2.1
     - -1.2
     - -0.8
     - -2.7
   * - 2.2 mV square
     - -3.4
     - -2.7
     - -1.8
     - -3.7
   * - 2.2 mV sine
     - -2.5
     - -1.7
     - -1.1
     - -3.0
   * - 4.4 mV square
     - -8.6
     - -10.6
     - -5.6
     - -7.3
   * - 4.4 mV sine
     - -4.2
     - -3.9
     - -2.3
     - -4.2
   * - 8.8 mV square
     - -42.8
     - -68.2
     - -25.7
     - -24.9
   * - 8.8 mV sine
     - -11.8
     - -17.4
     - -7.3
     - -9.3

The first mend is the follower and copy of each pair's bias cell, whose gate
sits on the middle node. At 1/4 um it was most of that node's capacitance.
The 0.15/1 um unit raised the high-pass corner at ff_hot to 3.3 kHz, over its
limit, so the pair is 0.3/1 um. The second is the layout: each replica, its
follower and copy, its copy source and its gate sinks now sit beside their
pair, so that gate1/2, copy1/2, follow1/2, middle1/2 and centre need no spine.
The extracted wiring on gate1/2 went from 83 and 78 fF to 27 and 28 fF, on
the middle nodes from 14 and 15 fF to 6 fF, and on centre from 10 to 9 fF,
with the divider's plates. The third is the divider, which halves the swing
that each pair sees and keeps both further from their limits. It adds about
25 fF to vout, which lowered the low-pass corner by 3.5% at tt. With these
three the chain's centre still read -21.8 mV at ss_cold (the signoff run of
the working tree before ipr was raised, rows met everywhere else), so ipr
went from 10 to 13 nA, which speeds the element at every corner and leaves
the high-pass corner at 2.81 kHz at ff_hot.

In the chain the centre also carries what is left, in the payload, of the
levels' offset at release, which has opposite signs for the two polarities.
The release boost speeds that recentring, but it ends with the centre
displaced by the half-bit in which it ends, and the slow steady element then
carries that into the payload. Scratch chain runs at ss_cold (the redrawn
bias cells with the divider added to the extracted netlist, ipr 10 nA, eight
cases at four phases) gave these centres for boosts of different length:

.. list-table:: Chain centre at ss_cold against the length of the release boost
   :header-rows: 1

   * - timer capacitor
     - boost after release
     - least and greatest centre, mV
   * - none
     - 0
     - -28.0 to 2.6
   * - 9 x 9 um
     - about 30 us
     - -25.3 to -5.8
   * - 12 x 12 um (this design)
     - 53 to 61 us
     - -24.6 to -6.0
   * - 15 x 15 um
     - 77 to 90 us
     - -26.9 to -2.1
   * - 17 x 17 um
     - about 105 us
     - -30.8 to 2.7
   * - 19 x 19 um
     - 125 to 145 us
     - -37.0 to 6.3

Layout of the amplifier
~~~~~~~~~~~~~~~~~~~~~~~

The amplifier is drawn as two cells that abut, ota (104 x 215 um) and
bbamp_network (214 x 304 um), by layout/bbamp.py from the kit's PCells, and
bbamp is their parent in the netlist. The loop bench opens the loop between
them. The OTA input pair sits in common centroid over two rows with dummies,
and the mirror and cascode pairs are interleaved with their sources side by
side. The 40 Cg units and Cf share one array with Cf at its centre, a ring of
dummy units and four corner dummies, since 41 units do not fill a rectangle.
The Cg top plates sit on vg, so that vg is one top-metal plane with Cf's top
plate and the bottom plates' substrate capacitance falls on vin. The two
pseudo-resistor pairs sit side by side in one row on the lowest tracks, each
with its replica beside it and a row of its bias devices hung over the same
channel, and the divider's two units lie over centre's track between the
filter row and vg. vg and
vfilter (inn and inp of the OTA) run between vss shield tracks.

signoff/bbamp.toml holds the drawn cells to DRC, LVS, extraction with
capacitance and the noise row on the amplifier alone, and `make rules` holds
them, with the other drawn blocks, to the space beside wide metal (M1.f to
M5.f) and the reach of substrate ties (LU.b) as the kit's rule text states
them, which signoff's drc does not flag (signoff/pending). Magic writes every
finger of a PCell as a device of its own (163 in the OTA, 149 in the network),
which made the chain three times slower to simulate than the schematic, so the
benches take Magic's netlist with the fingers of each device merged back into
one instance (layout/fingers.py, make pex). The merge keeps every capacitor and
sums the widths, areas and perimeters.

Envelope detector and test path
-------------------------------

M1 and M2 are 25/0.13 um with 50 fingers. A larger saturation current lowers
the diodes' conversion loss but also the input resistance, and so the carrier
that the match delivers. The best venv came at about 1.7 uA of saturation
current per diode, 167 times the 10 nA in each replica, where the doubler's
input resistance is about 37 kohm. The replicas stay at minimum length and set
the ratio by width, because the lv NMOS threshold falls with longer channels.
M1 is driven at its source and M2 at its gate through Cb, and both keep their
bulk at vss.

Cc (1.35 pF) is about ten times the capacitance of the inner node x. Cb
(0.49 pF) is more than ten times M2's gate load, and Cg1 (0.49 pF) holds g1
against the carrier coupled through M1's gate-drain capacitance. Ro is two rhigh
units of 1/141 um (about 417 kohm at typical), and Rinj is four of the same
unit, so the 1/3 ratio tracks over corners. Co of 0.18 pF with the 2 pF of Cg
gives Ro C of about 0.94 us. The injection switch is a 2/0.5 um NMOS of about
2 kohm, under 1% of Rinj.

Carrier at rf
~~~~~~~~~~~~~

The carrier stage carries 1 pF of pad, ESD and package capacitance at rf. The
kit's 2 kV ESD diode pair accounts for about 64 fF at zero bias, and the rest is
left for an 80 um bond pad and a package lead. With that capacitance present a
shunt capacitor at rf is impossible, so the match is a shunt 8.7 pF on the
antenna side and a series 30.4 nH inductor with 5.83 ohm of loss (Q = 30) that
resonates the pad and the chip. The inductor's loss appears at rf as
Q/(omega C), about 4.9 kohm, which caps the carrier at about 125 mV for a
lossless chip and about 112 mV with the doubler's 37 kohm. The carrier stage
gives 104.1 mV at typical, so the plan's budget of 120 to 200 mV at rf and
100 to 250 mV of venv is not reached. The doubler works in subthreshold with a
carrier of about 4 UT, where each diode loses about
UT ln(sqrt(2 pi A / UT)), so venv is about 0.67 A instead of 2 A.

Carrier stage
~~~~~~~~~~~~~

The chain's carrier stage gives venv's DC level at the lower ASK level, its 2%
step, the carrier at rf and the envelope time constant, from which the chain
builds its tin stream. It simulates the doubler with what loads it: the match
and pad, envdet, inject with its switch open, bbamp with settle high and the
bias block. The comparator loads none of them and is left out. It runs in two
ngspice processes (achtag.chain.carrier_stage, benches/carrier.sp). The first
powers the receiver up from zero without carrier (supply ramped over 5 us, en
at 10 us, settle high, the amplifier's gigaohm nodes at zero) for 60 us in the
long steps that the error control allows, about 2 CPU seconds, and writes its
node voltages with wrnodev. The second takes them as .nodeset hints, so that
Newton finds the operating point that the power-up leads to, and holds the
carrier for 2.5 us at 0.98 of its amplitude and 2 us at 1.02.

The hints replace the first cut's bare Newton start, which failed at ss_cold on
four of eight mismatch draws with other seeds, where ngspice's transient
fallback left the doubler collapsed. A uic start from the written voltages was
tried first and read venv 12% low and still rising: wrnodev writes only named
nodes, so the PSP models' internal gate and source nodes started at zero, and
the charge that they took from the floating gates g1 and g2 had not been
restored after 2 us. Every bench whose deck takes its operating point from
Newton now fails when ngspice falls back to a transient one: the command
benches through achtag.chain.ngspice_failure, the drawn amplifier's noise deck
through achtag.runlog after each run, and idd starts from the supply ramp
instead. The decks that ask for a transient operating point (optran) say so
beside it.

The carrier is integrated by the trapezoidal rule in uniform steps of 40 ps,
with Newton's reltol at 3e-4, and the antenna source runs at
atan(pi f h)/(pi h), 910.97 MHz. The rule answers a drive at f as the circuit
answers (1/(pi h)) tan(pi f h), so without this prewarp the Q = 30 match is
detuned by 0.34% at 35 ps, which moved venv by 3.6% and the step by 3%. The
reference is the same stage at 10 ps, also prewarped, with Newton's reltol at
1e-4. The tables below give the attempts, all at tt with the
amplifier extracted and the other blocks on their schematics, each one ngspice
process on one core. The CPU times of the first eight were taken with eight to
ten simulations on the eight cores and read 5 to 15% high against the others.

.. list-table:: Carrier stage settings at tt against the reference
   :header-rows: 1

   * - setting
     - CPU s
     - rf_peak_mv
     - venv_dc_mv
     - venv_step_mv
   * - reference: trapezoidal, uniform 10 ps, prewarped
     - 1174
     - 104.10
     - 68.348
     - 4.4727
   * - trapezoidal, uniform 10 ps, not prewarped
     - 1239
     - 104.31
     - 68.573
     - 4.4878
   * - gear, reltol 1e-5 (the earlier reference)
     - 1383
     - 105.43
     - 69.736
     - 4.5210
   * - gear, reltol 1e-4, error-controlled step (the signed-off stage)
     - 536
     - 105.71
     - 70.103
     - 4.5860
   * - gear, reltol 5e-5
     - 739
     - 106.40
     - 70.772
     - 4.6261
   * - gear, reltol 1e-5 with trtol 70 (Newton only tighter)
     - 536
     - 105.71
     - 70.099
     - 4.5886
   * - gear, reltol 1e-4 with trtol 0.7 (error control only tighter)
     - 1169
     - 105.43
     - 69.733
     - 4.5228
   * - gear, reltol 1e-4, KLU
     - 523
     - 105.71
     - 70.100
     - 4.5881
   * - trapezoidal, reltol 3e-5, error-controlled step
     - 580
     - 105.84
     - 70.155
     - 4.5759
   * - gear, uniform 25 ps
     - 496
     - 106.42
     - 70.709
     - 4.6033
   * - gear, uniform 20 ps
     - 614
     - 106.15
     - 70.449
     - 4.5921
   * - trapezoidal, uniform 15 ps
     - 818
     - 104.58
     - 68.842
     - 4.5012
   * - trapezoidal, uniform 25 ps
     - 516
     - 105.41
     - 69.679
     - 4.5461
   * - trapezoidal, uniform 25 ps, reltol 3e-4
     - 461
     - 105.40
     - 69.688
     - 4.5494
   * - trapezoidal, uniform 30 ps
     - 393
     - 105.94
     - 70.226
     - 4.5751
   * - trapezoidal, uniform 35 ps
     - 337
     - 106.54
     - 70.839
     - 4.6078
   * - trapezoidal, uniform 35 ps, prewarped
     - 338
     - 104.11
     - 68.346
     - 4.4697
   * - trapezoidal, uniform 35 ps, prewarped, reltol 3e-4
     - 318
     - 104.09
     - 68.343
     - 4.4739
   * - trapezoidal, uniform 40 ps, prewarped, reltol 3e-4 (kept)
     - 273
     - 104.10
     - 68.340
     - 4.4732
   * - trapezoidal, uniform 45 ps, prewarped
     - 311
     - 103.68
     - 67.942
     - 4.4495

Gear's figures move with its tolerance in no steady direction, and the
error-controlled runs at a tighter error control alone land on the earlier
reference, while a tighter Newton tolerance alone changes nothing, so the error
lies in the step and not in Newton. The trapezoidal rule at uniform steps
converges as the square of the step (68.84, 69.68 and 70.84 mV at 15, 25 and
35 ps extrapolate to 68.37 mV, which the 10 ps run reads within 0.3% and the
prewarped runs within 0.03%). The earlier reference at reltol 1e-5 therefore
reads the level 2% and the step 1% high, because gear damps and detunes the
match, and the signed-off stage read them 2.6% and 2.5% high. The
error-controlled runs at reltol 1e-4, 5e-5 and 3e-5, with KLU and with the
split tolerances simulated the stage without the comparator, powered up in one
process. The earlier reference and the uniform-step runs up to the prewarped
35 ps one simulated the first cut's stage, with the comparator and from
Newton's operating point, which converges at the nominal tt corner. The two
rows with Newton's reltol at 3e-4 and the 10 ps reference ran the stage as the
chain now does, in its two processes. The forms read
within 0.01% of each other at the same setting (69.674 and 69.679 mV,
trapezoidal at 25 ps).

.. list-table:: The kept stage against its reference at every corner
   :header-rows: 1

   * - corner
     - venv_dc_mv, 40 ps
     - venv_dc_mv, 10 ps
     - venv_step_mv, 40 ps
     - venv_step_mv, 10 ps
     - env_tau_us, 40 ps
     - env_tau_us, 10 ps
   * - tt
     - 68.340
     - 68.348
     - 4.4732
     - 4.4727
     - 0.3493
     - 0.3493
   * - ss_cold
     - 88.011
     - 88.014
     - 5.1458
     - 5.1438
     - 0.3168
     - 0.3166
   * - ss_hot
     - 68.506
     - 68.509
     - 4.3999
     - 4.3974
     - 0.4037
     - 0.4035
   * - ff_hot
     - 52.401
     - 52.412
     - 3.7027
     - 3.6993
     - 0.3239
     - 0.3240

The 10 ps figures come from ``signoff sim signoff/demod.toml carrier --corner C
--at max_step=10p`` (the command that make carrier-reference runs on
runs/long.toml), the 40 ps figures at tt and ff_hot from the stage alone and at
ss_cold and ss_hot from ``signoff sim signoff/demod.toml carrier --corner C``.
The kept stage reads its reference within 0.02% on the level, 0.1% on the
step and 0.1% on the time constant at every corner, and rf within 0.01%. Against
the earlier reference, gear at reltol 1e-5 from Newton's operating point
(103.57 to 105.51 mV of rf, 53.58 to 89.56 mV of level and 3.738 to 5.181 mV of
step over the four corners), the kept stage reads the level 1.7 to 2.2% and
the step 0.7 to 1.2% lower, so it misses 1% of that reference on the level.
The earlier reference is taken as unconverged for the reasons above, and the
10 ps trapezoidal stage stands in its place. At ss_cold that reference's
Newton start fell back to a transient operating point, and the same setting
from a power-up (89.54 mV, 5.190 mV) read within 0.2% of it. The
reference runs took 1169 to 1197 CPU seconds each, which includes the
unbiased run of make carrier. The kept stage alone, as the chain runs it, took
273 CPU seconds at tt and 272 at ff_hot with five to eight other simulations on
the machine, about 2 of them in the power-up, against 536 seconds for the
signed-off stage under a similar load.

The holds were checked on the two slowest mismatch samples of the CI run,
ss_hot samples 7 and 3 (env_tau 0.484 and 0.467 us), by running each sample's
stage again with longer holds (achtag.chain.carrier_stage on the header and
netlist of that sample in the CI run of commit fe1175a, one core each, 371 to
801 CPU seconds). The level at 0.98 of the carrier creeps up for microseconds
after the first settling, and the creep between the two windows adds to the
step.

.. list-table:: Holds on the slowest mismatch samples at ss_hot (hold at 0.98, then at 1.02)
   :header-rows: 1

   * - sample, holds
     - venv_dc_mv
     - venv_step_mv
     - env_tau_us
   * - 7, 2.5 and 2 us (the stage)
     - 59.24
     - 4.475
     - 0.484
   * - 7, 3.5 and 3 us
     - 59.58
     - 4.403
     - 0.531
   * - 7, 4 and 3 us
     - 59.67
     - 4.345
     - 0.525
   * - 7, 5 and 4 us
     - 59.80
     - 4.295
     - 0.528
   * - 7, 8 and 6 us
     - 59.97
     - 4.172
     - 0.512
   * - 3, 2.5 and 2 us (the stage)
     - 64.18
     - 4.315
     - 0.467
   * - 3, 5 and 4 us
     - 64.36
     - 4.252
     - 0.497

On sample 7 the stage reads the step 7.3% above the 8 and 6 us holds, and the
step has not settled even there, while on sample 3 it reads 1.5% above the 5
and 4 us holds. At the nominal corners the 20 us runs of make carrier read the
step within 1.8% of the stage. Longer holds do not mend this at a cost that the
sign-off can carry, since the creep lasts for several microseconds, and the
next step is a measurement that cancels it (a return to the lower level, with
the step taken as the mean of the rise and the fall). Until then the chain's
mismatch samples at ss_hot run with a step up to about 7% larger than their
doubler gives in steady state, which makes their dout edges faster. The slowest
of them, sample 7, has its worst delay at 5.26 us against the 8 us of the row.
The case stands in signoff/pending.

The mismatch draws on which the first cut's stage collapsed were run again
after the mend (``signoff sim signoff/demod.toml chain --corner ss_cold
--samples 4 --seed 99`` and ``--seed 7``, stage at 35 ps with Newton's reltol
at 1e-4, the amplifier extracted and the other blocks on their schematics).
Every draw powered up, found its operating point without a fallback and
decoded every payload bit with a wake of 194.5 us.

.. list-table:: Held-out mismatch draws at ss_cold after the mend
   :header-rows: 1

   * - sample
     - rf_peak_mv
     - venv_dc_mv
     - venv_step_mv
     - env_tau_us
     - bit errors
     - worst delay_us
   * - 990001
     - 102.0
     - 86.56
     - 5.261
     - 0.334
     - 0
     - 7.706
   * - 990002
     - 99.96
     - 79.74
     - 5.265
     - 0.368
     - 0
     - 6.952
   * - 990003
     - 97.13
     - 82.80
     - 4.691
     - 0.260
     - 0
     - 4.499
   * - 990004
     - 104.1
     - 87.91
     - 5.227
     - 0.347
     - 0
     - 6.895
   * - 70001
     - 106.3
     - 81.64
     - 5.376
     - 0.434
     - 0
     - 8.074
   * - 70002
     - 99.12
     - 85.46
     - 5.038
     - 0.277
     - 0
     - 6.397
   * - 70003
     - 103.8
     - 86.09
     - 4.954
     - 0.371
     - 0
     - 4.116
   * - 70004
     - 96.14
     - 78.95
     - 5.095
     - 0.305
     - 0
     - 5.540

Draw 70001 has its slowest dout edge 8.07 us after the falling envelope edge
at 130.2 us (fall stream, mid-bit edge 20 us before release), which is past the
8 us of the delay rows. Those rows take their mismatch samples at tt and
ss_hot, so the sign-off does not run this case, but it shows that the first
return to the level held at release has no margin left at ss_cold either.

After the current cut, the release boost and the centre mend the same four
draws (``signoff sim signoff/demod.toml chain --corner ss_cold --samples 4
--seed 7``, with the nominal corner's ten cases in the same run) decode every
bit with a wake of 194.5 us, and their slowest dout edge is 4.11 us (draw
70001). Their centres read -40.4, -17.0, -10.7 and -28.8 mV (draws 70001 to
70004), against -18.2 mV at the nominal corner, so two of them miss the
centre rows' 20 mV. The sign-off's samples run at tt and ss_hot only, where
the worst centre is -16.9 mV. This stands in signoff/pending as
heldout-centre-ss-cold.

The OTA's cut from 75 to 40 nA of bias moved the stage's step at tt from
4.473 to 4.258 mV and env_tau from 0.349 to 0.428 us, with the level within
0.3% (a stage run with ibias_ota put back to 75 nA read 4.473 mV again). While
settle is high the OTA holds vg through the switch, and at the lower current
it takes longer to return the charge that the carrier's onset pushes through
Cg, so venv is still moving within the 2.5 and 2 us holds. The same stage
with 8 and 6 us holds read 4.400 mV and 68.43 mV at tt (both runs on the
amplifier's layout before its bias cells were redrawn, scratch runs of
achtag.chain.carrier_stage with hold=8u after=6u), so the kept stage
reads the step 3.2% low there, which leaves the chain's margins on the safe
side. This is added to the holds' entry in signoff/pending.

Bias
----

The core is a VGS/R reference, I = VGS(M1)/R with about 11 Mohm of rhigh and
M1 at a W/L of 1:32, so VGS is about 0.22 V at typical. Threshold and rhigh move
together over the corners (slow with wcs and cold, fast with bcs and hot), so
the current moves by -17% and +27%, where a PTAT core would move by -46% and
+83%. A one-shot kick, cleared while en is low, starts it and leaves no static
current. vref is built from five stages, each adding VSG(P) - VGS(N) with the
PMOS wells on their own sources, so that the process shifts of the two devices
largely cancel. Its output follower runs at 40 nA for 0.7 to 1.0 Mohm.

The slowest dout edge is the first return to the level held at release. Cg
holds one level at release, and after one half-bit the output has recentred
only a third of the swing, so the return edge crosses vmid with little
overdrive. A release boost adds 20 nA to ipr's 13 nA, and so raises the nref
diode and the three replica cells 2.5 times, from en until a timer trips 53
to 61 us after settle falls. settle clears the timer, and two 5 nA units in series charge its
0.22 pF, so the length tracks the core current. The boost's end moves no
output level, because it changes only how fast the element conducts, and it
leaves no static current. A steady raise of ipr must stay under the
high-pass limit of 3 kHz at ff_hot: ipr went from 10 to 13 nA (2.54 to
2.81 kHz there) to speed the recentring that sets the centre at ss_cold, and
15 nA gave 3.37 kHz. A boost of five times lost the first return at ss_cold, and a longer boost ends with the levels' centre displaced
by the last half-bit, which the payload then carries (see the chain's centre
against the boost's length in the runs outside CI).

An OTA boost while settle is high was tried and dropped. It restored the
carrier stage's step reading, but the OTA's offset moves by about 1.9 mV
between 75 and 40 nA, so its end at release moved vamp by about 78 mV.

Comparator
----------

The comparator has an NMOS input pair of 6/4 um (24 um2, 0.8 mV of threshold
sigma per device) with cross-coupled PMOS loads of 1/4 um and 1.3/4 um. The
loads add about 1.1 mV each, for an estimated offset sigma of about 2.2 mV from
the kit's Pelgrom coefficients. This is a hand estimate, and the mismatch
samples of the chain bench show its effect. A cross-coupled to diode ratio of
1.3 gives about 10 mV of hysteresis. The tail carries 100 nA and the second
stage pulls down with 50 nA, which only flows while dout is low, so the block
draws at most about 190 nA.

The off side of the latch rests near vdd and must swing about 0.35 V before the
latch flips, so its delay on a slow input is set by the gate area on x1 and x2
and by the tail current. The first cut (50 nA tail, 1/8 um loads) took about
3.3 us to flip after the slow return edge crossed its trip point at ss_hot, and
the present sizes take about 1.4 us.

The comparator bench drives inn through 3.4 Mohm and 0.1 pF, an estimate of
the closed-loop output impedance of the drawn amplifier, and inp from vref
through the 30 kohm link. It finds the trip points with a 0.08 mV/us triangle,
and the delay from the input crossing its trip point to dout at half supply for
a step to 10 mV past it. It raises en 5 us after the supply ramp, as the logic
does: with en ramped along with the supply, the run stopped at ss_cold with
timestep too small at the bias block's enable inverter. The row
comparator_hysteresis, of the project's own, holds the hysteresis within 5 to
15 mV, the plan's 10 mV within a half either way, so that CI runs the bench and
prints its figures at every corner.

Layout of the detector, test path, comparator and bias
------------------------------------------------------

Each of the four blocks is drawn by a short klayout.db script from the kit's
PCells (layout/envdet.py, inject.py, comparator.py and bias.py), and the few
lines that all five scripts need (the kit's layers, via stacks, PCell
placement, MOS gate and diffusion bars, taps and pins) sit in layout/kit.py.
Each block has its own configuration of kind analog, signoff/NAME.toml, which
holds it to DRC, LVS and extraction with capacitance, plants one layout fault
that LVS must catch, and runs one row on the block alone at tt, at ss with
1.08 V and -40 C (wcs passives) and at ff with 1.32 V and 85 C (bcs
passives). The estimated wire loads have left ip/ for these blocks, and the
benches of signoff/demod.toml take Magic's netlists with the fingers of each
device merged (make pex), as for the amplifier. The kit's buffer that drives
en, settle and test_en in the benches is taken from the kit's own layout, so
that every transistor of a receiver bench is extracted. Figures below are from
the extracted layouts, in the CI run of commit 0ae098b (``.ci/run`` on a clean
clone, ``signoff run signoff/NAME.toml``), where each ended SIGNOFF PASS with
its fault caught.

.. list-table:: Drawn cells
   :header-rows: 1

   * - cell
     - size
     - wiring (Magic)
     - row of its own configuration, tt / ss_cold / ff_hot
     - planted layout fault
   * - envdet
     - 143 x 45.5 um (6507 um2)
     - 288 fF
     - envdet.pair_mv, g2 - x against g1 with no carrier (within 5 mV):
       0.077 / 0.033 / 0.147 mV
     - the metal1 link that makes M2's replica a diode left out
   * - inject
     - 143 x 16 um (2288 um2)
     - 122 fF
     - inject.transfer_db, tin to venv (-10.54 to -8.54 dB): -9.553 / -9.548 / -9.577 dB
     - the joint from the second Rinj unit to the third drawn at the wrong
       end, which shorts r1 to r3
   * - comparator
     - 96 x 41 um (3969 um2)
     - 194 fF
     - comparator.hysteresis_mv (5 to 15 mV): 10.11 / 9.55 / 9.09 mV
     - one unit of the input pair's ABBA row with its gate on the other
       input
   * - bias
     - 331 x 150 um (49568 um2)
     - 1775 fF
     - bias.enable_us, ibd and ibias_cmp within 10% of final after en
       (at most 50 us): 16.5 / 33.4 / 14.7 us
     - the last joint of the core resistor array left out, so xr12 hangs
       open

envdet. M1, M2 and their replicas lie in one row with shorted dummies at both
ends, each replica beside its device and in the same orientation. Ro's two
rhigh units run east-west along the cell's south edge, and inject's four Rinj
units continue the same array at the same pitch, width and orientation across
the abutment, with a dummy strip below them, so that the 1/3 ratio tracks. Cc
and Cb share one MIM plate on x, and Co and Cg1 one on vss. rf has its own
island over Cc, venv is one metal3 column and one short metal4 track from Ro's
pad to Co and M2's source bar, and no metal runs under Cc and Cb. Extracted,
rf carries 8 fF, x 38.6 fF, venv 14.1 fF, g1 28.4 fF and g2 22 fF of wiring
(signoff/envdet.toml, same run).

comparator. The input pair sits in ABBA with dummies at its ends and the tail
switch beside it. The diode and cross-coupled loads are split in halves,
xld1 xlx1 xld2 xlx2 and then the same in mirror order, so that the latch ratio
sees no gradient, and the two loads face the pair across one channel, which
keeps x1 and x2 at 20 and 19 fF. The bias units (xnb, xtail, xsrc) are 1/8 um
units about one centre with xnb in the middle.

bias. The core resistor is one array of straight 300 um rhigh lanes at 1.4 um
pitch with a dummy lane on each side and a substrate ring; xr12 fills half a
lane and a dummy on vss the rest. xp1 and xp2 are ten 0.5/10 um fingers in the
order abbababaab between two dummies. The output mirrors are one row of
0.5/8 um units that is a palindrome about its middle unit, so that every copy
shares the centroid of the master xmo, with a dummy at each end. The vref
ladder is drawn one stage after the other, so that each b net meets the next
stage's diode. Quiet nets take the tracks nearest the devices, the digital
ones the furthest, and each quiet track keeps an empty pitch beside it.

The first cut of the bias layout put the ladder, the core and the timers on
long shared channels, and its wiring (d2 143 fF, gm 180 fF, gl 162 fF, the
ladder's nets 70 to 120 fF with 40 to 57 fF between neighbours, kick 65 fF
against its 24 fF capacitor, btimer 64 fF against 90 fF, rtimer 58 fF against
220 fF) made the receiver's start-up at tt read 53.2 us after enable and
67.0 us after a supply ramp (startup bench, limit 50 us; schematic without
wire loads 21.9 and 38.3 us). Dropping groups of the extracted capacitors in
scratch decks showed that the ladder's wiring slows vref and that the core's
and the timers' wiring slow the reference. The redrawn layout (commit
0086092) is 331 x 150 um with 1775 fF of wiring, of which the ladder's nets
carry 12 to 15 fF (a5 31 fF, vref 49 fF), kick 12.8 fF, btimer 11.2 fF,
rtimer 12.8 fF, d1 39.5 fF, d2 157 fF and gl 165 fF. The start-up that this
leaves is recorded under startup_settle_power_up below.

Magic writes the body of each rhigh unit as a conductor: the core array's
taps each carry about 37 fF to the substrate and 2 fF to the neighbouring
lane. The kit's rhigh model carries its own body capacitance (its area and
perimeter terms), so that part is counted twice in these netlists. Removing
the taps' extracted capacitors from a scratch copy of the ss_cold startup
deck left settle_power_up at 57.05 us, unchanged, so it sets no figure here.

Decoding and wake
-----------------

The bench stream has a bit period of 100 us, and a 1 is a rising carrier
amplitude at mid-bit. Bit k starts at the en edge plus the stream phase plus
k times 100 us. Each half-bit is checked from 10 us after its start to 5 us
before its end, and dout must hold the expected level over the whole window.
A bit is decided when its second window closes, 95 us into the bit.

dout during settle decides nothing. A bit counts only when its mid-bit
transition comes after the release of settle (read from the trace, with 50 ns
allowed for the clock edge that the aligned stream shares with settle), and its
second window holds. Its first window must hold too unless release falls inside
or after it. The wake time is the decision time of the first bit that counts
and is followed only by bits correct in both halves, preamble included, less
the en edge. A payload bit counts as an error unless both halves hold.

A tag cannot know its neighbour's bit phase. demod_ctrl releases settle 50 us
after en (SETTLE_CYCLES = 5), and the chain runs both release polarities at
five stream phases, on streams that repeat their first bit ahead of bit 0, and
two streams whose envelope holds its level across release.

.. list-table:: Stream phases of the chain bench
   :header-rows: 1

   * - phase
     - where release falls
     - wake, every corner
   * - 0 us
     - aligned: the mid-bit edge of bit 0 coincides with release
     - 95 us
   * - 0.5 us
     - a mid-bit edge 0.5 us after release
     - 95.5 us
   * - 99.5 us
     - a mid-bit edge 0.5 us before release, the worst wake of these streams
     - 194.5 us
   * - 80 us
     - a mid-bit edge 20 us before release
     - 175 us
   * - 25 us
     - inside the first half of a bit
     - 120 us
   * - -5 us, bits 0 1 1 or 1 0 0
     - 5 us after a mid-bit edge, the next bit different
     - 290 us in one polarity, 190 us in the other (missed)
   * - -50 us, the same bits
     - at the boundary between two different bits, the mid-bit edge before it at en
     - 245 us in one polarity, 145 us in the other (missed)

The wakes in the table were first read on the schematic of every block (chain
bench at each corner before the amplifier was drawn). On the drawn amplifier
before commit d47525c the aligned and 0.5 us phases lost bit 1 in one polarity
at ss_cold and ss_hot and woke at 295 us; since that commit the chain reads the
wakes of the table again in both polarities at ss_cold and ss_hot (``signoff
sim signoff/demod.toml chain --corner C --samples 0``, amplifier extracted), as
the section on rows met after several attempts describes.

The mismatch samples run only the phases of 99.5 and 80 us in both polarities.
The first has the longest wake, and the second has the slowest dout edge: the
first half-bit back at the level held at release lands only 30 to 40 mV past
vmid, and its dout edge is the slowest of the run whenever the envelope has
settled before release. At 99.5 us the envelope step straddles release, Cg
holds a level in between, and the edge is faster.

Streams that hold their level across release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While settle is high vamp sits at vmid, and dout keeps the state that the
comparator's hysteresis leaves it in. After release vamp stays within about
5 mV of vmid until the envelope next changes. dout therefore shows the level
held at release only from the first envelope change after release that moves
it. On the five phases above that change always comes before the first
checked window, because those streams repeat their first bit, so that every
bit that begins near release starts with an envelope edge. A stream whose bit
after release differs from the bit before it has no edge at their boundary,
so the first half of that bit keeps the level that the last mid-bit edge set. If that edge came before
release and dout points the other way, the bit's first window fails and the
first correct bit is the next one, 100 us later.

Only one bit can be decided within 200 us, the one that starts between 5 and
105 us after en. With release R us after en, its first window is checked when
the bit starts after R - 10 us, and it is set by a mid-bit edge 50 us before
the bit starts when the bit before it differs. A receiver that remembers
every envelope edge from en on still loses the bits that start between R - 10
and 50 us, because their level was set before en. Closing that gap needs R of
at least 60 us, while a bit that starts just after 5 us counts only when its
mid-bit edge, 55 us after en, follows release, so R must stay under 55 us. No
release time serves every phase, and no receiver that starts at en meets 200 us
for a release from 0 to 10 us into a bit whose previous bit differs. This
receiver remembers no edge from before release, so it loses such a bit,
whenever dout held the other level during settle, for any release from 50 us
before its start to 10 us into it, and wakes at up to 295 us. The bench's two held streams sit in that span: release 5 us after a
mid-bit edge (rows wake_held_after_edge, 290 us) and release at the boundary
(wake_held_at_boundary, 245 us, a case that no receiver starting at en can
decide). Both rows stand in signoff/pending, and the attempts are under Rows
not met.

Delay from envelope to dout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chain prints the delay from each envelope edge after release to dout's last
crossing of half supply before the next envelope edge (zero where dout already
sat at the new level), and the worst of the run is held to 8 us, which keeps a
2 us margin to the 10 us window.

Self-test logic
---------------

demod_ctrl runs on the tag's 100 kHz clock. en follows rx_req and test_en
follows test_req at the next clock edge, and settle is high while en is low
and for SETTLE_CYCLES after every change of en or test_en, so that entering or
leaving test mode resettles the amplifier as a wake does. rx_req and test_req
must be synchronous to clk. dout is asynchronous and passes a two-flop
synchroniser.

In test mode the edge counter counts the synchronised dout edges, rising and
falling, over WINDOW_CYCLES from the release of settle. A third register after
the synchroniser detects the edges, and the count stops at 15 rather than
wrapping, so a fast dout still fails. At the end of the window done rises, and
pass with it when the count lies within EDGES_MIN to EDGES_MAX. Both hold until
the next change of en or test_en and are low outside test mode.

.. list-table:: demod_ctrl parameters
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - SETTLE_CYCLES
     - 5
     - settle held 50 us after en or test_en changes
   * - WINDOW_CYCLES
     - 100
     - counting window of 1 ms after release
   * - EDGES_MIN, EDGES_MAX
     - 8, 12
     - dout edges in the window for pass

The tester drives tin with a 5 kHz square wave of 15 mV peak to peak about
0.21 V through its 1 kohm. That is 5 mV at venv through the injection divider,
about 200 mV peak to peak at vamp, and 10 edges in the window. The range of
8 to 12 allows for the phase of the window against the stimulus and for an edge
lost while the output recentres after release. A stimulus at half or twice the
rate gives 5 or 20 edges and fails, as does a dead amplifier or comparator.

The logic bench runs demod_ctrl in d_cosim around the receiver model, whose
parameters come from the inject, loop and comparator benches at tt in the same
run. Its cases are the tester's stimulus (pass), no stimulus, 2.5 kHz and
10 kHz (no pass), and test mode entered 301 us after a receive with no carrier,
where venv steps by about 70 mV as the injection switch closes. That last
case checks that settle rises with test_en and is released 50 us later, that
vamp lies within 50 mV of vmid 10 us after release, and that pass follows. A
copy of the logic with the settle restart on test_en removed failed four of
these checks (scratch run outside the project, not kept as a planted fault).
The reset test holds every output of demod_ctrl to a known level under reset
with the inputs unknown, floating, low and high, and through a pass of test
mode. The planted fault leaves pass out of the reset branch, and the test then
counts 18 unknown output bits.

The flow script runs the stock OpenROAD flow for sg13g2_stdcell with the slow
and fast corners, a 0.2 ns hold margin, 30% utilisation and fillers without
decaps placed before detailed routing, then times the routed design at each
corner alone with the routed parasitics and a 5% derate. In the CI run of commit 0b04f4c it placed 150 cells
(21 registers, 2430 um2 of cells on a die of 113 um square), routed with no
router or antenna violation, and read setup slacks of 7997.1 and 7998.7 ns and
hold slacks of 0.525 and 0.188 ns at the slow and fast corners. The worst hold
path is a counter bit back to itself. Both
corners are timed with the platform's single parasitic rule set, not its
extremes, and the logic's GDS has not been through DRC or LVS here.

settle is driven by a flop of its own, fed from the next value of the settle
counter and from rx_req, which is the next value of en. It keeps the cycle
timing of the earlier combinational form, (settle_count != 0) || !en, and falls
SETTLE_CYCLES clock periods after en or test_en changes, but it changes only at
a clock edge and cannot glitch when en rises together with the counter. Reset
sets it high. In the routed netlist the flop reaches the port through an
inverter and the output buffer only.

The reset test also compares settle at every cycle with the combinational form
on the same registers, and requires each of the five releases in its sequence
to fall exactly SETTLE_CYCLES periods after en or test_en changed. It forces en
and the counter between clock edges, where a settle that still followed them
would move. The earlier logic, made from the current one by the logic tests, fails these
checks.

Receiver model
--------------

The model (model/demod_model.va, model/README.md) has one Verilog-A module for
the detector, the amplifier and the comparator, joined in one subcircuit. The
detector follows venv = k A^n of the carrier amplitude at rf, or the injection
divider in test mode, through one time constant. The amplifier is an inverting
band-pass whose high-pass state tracks venv while settle is high, and whose
output saturates 0.1 V from either rail. The comparator is a bistable with the
hysteresis fed back and a first-order output lag. Each parameter comes from a
transistor bench at the corner that the model bench runs at, in the same run.

.. list-table:: Model parameters at tt, model bench of make ber at commit 697d6ab
   :header-rows: 1

   * - parameter
     - value
     - bench
   * - law_n, law_k
     - 1.585, 2.465
     - carrier stage: rf_peak_mv, venv_dc_mv, venv_step_mv
   * - tau_env
     - 0.349 us
     - carrier stage: env_tau_us
   * - inject_ratio
     - 0.3329
     - inject: transfer_db
   * - gain, f_hp, f_lp
     - 41.22, 1.902 kHz, 177.9 kHz
     - loop: gain_db, hp_khz, lp_khz
   * - vmid_level
     - 0.528 V
     - the model bench's transistor chain case
   * - hysteresis, offset
     - 7.86 mV, -0.28 mV
     - comparator
   * - delay_rise, delay_fall
     - 1.13 us, 1.48 us
     - comparator
   * - vn_amp
     - 25.1 uV
     - amp_noise
   * - vn_det
     - 8.03 uV
     - envdet_noise
   * - centre law
     - +0.20 mV - 0.593 swing^1.5
     - transistor chain at 2% and 0.6% ASK
   * - noise at the comparator
     - 2.28 mV, 10 Hz to 442 kHz
     - amp_noise and envdet_noise densities, comparator delays

The model's swing is compared with the transistor chain's on the same 2%
stream through tin (amp_error_db, row model_match at tt). The model also runs
from the carrier through its detector law, and both agree with the
transistors within 0.2 dB.

The SNR at the comparator input is (Vs/Vn)^2. Vn is the rms of vamp against
vmid over the band that reaches the comparator's decision, from 10 Hz to
1/(2 t_d), where t_d is the shorter comparator delay (442 kHz at tt). The
comparator's input pair charges its latch nodes with a current set by the input
until the latch flips, so it averages its input over about its delay, and an
average over t_d passes white noise as a band of 1/(2 t_d) would. The
amplifier's part is the .noise density of amp_noise at v(vout, vmid), and the
detector's part is the density of envdet_noise at venv times the amplifier's
gain, taken as the ratio of amp_noise's output and input-referred densities.
The input-referred figures of 1 to 50 kHz miss most of this noise: below 1 kHz
vamp carries a flat 9.3 uV/sqrt(Hz) at tt, about 0.3 mV rms, and the band runs
on above 50 kHz to the amplifier's low-pass. Ending the band at the model
comparator's own output lag (about 154 kHz) would raise the SNR by 2.6 dB, and
leaving it open to 10 MHz would lower it by 0.9 dB, so the band edge is the
least certain input of the SNR.

Vs is the smaller distance from a level of vamp to the trip point. vamp's
levels are not centred on vmid, so the model bench runs the transistor chain at
2% and 0.6% ASK and places the levels about centre = c0 + a swing^1.5, with c0
and a of either sign. The 0.6% run feeds tin with the levels that the detector
law gives for 0.6%, since the carrier stage runs at 2% only.
BER = 0.5 exp(-SNR/2).

The model bench of ``make ber`` at commit 697d6ab (``signoff sim
signoff/demod.toml model --corner tt``, amplifier extracted, other blocks on
their schematics) gives amp_error_db of -0.189 dB (row model_match) and a
centre law of c0 = +0.20 mV and a = -0.593 V^-0.5. The noise at the comparator
input is 2.28 mV over the decision band against 1.09 mV from the 1 to 50 kHz
figures. At -28 dBm the model gives an SNR of 26.03 dB for 2% ASK and
19.04 dB for 0.6% ASK (row model_snr_stretch, at least 11 dB), where the 1 to
50 kHz figures give 32.49 and 25.50 dB.

After the current cut and the centre mend, the model bench of the CI run of
commit 247a44f gives amp_error_db of -0.359 dB, a centre law of c0 = -1.30 mV
and a = -0.068 V^-0.5, 2.23 mV of noise over the decision band and an SNR of
30.79 dB for 2% ASK and 20.29 dB for 0.6% ASK. The centre at 2% is thus about
-5.9 mV in the model's law against about -41 mV before.

``make ber`` plots the SNR against the ASK index at -28 dBm and against the
available power at 2% ASK, with the 11 dB line at which the equation gives
1e-3. In the same run the curves cross 11 dB at 0.197% ASK and at -40.7 dBm
(``python3 -m achtag.ber``, 837 CPU seconds with three workers). Its second
step on the model bench's log of the CI run of commit 247a44f (``python3 -m
achtag.ber build/signoff/demod/spec/model/tt/command.log build/ber``, 7.5 CPU
minutes) puts the crossings at 0.220% ASK and -40.7 dBm, and doc/ber.png is
that run's plot. Below 0.6% the centre law, and away from -28 dBm the
detector law, are extrapolated. Seeded transients of the model, 20000 bits
each, check the equation where errors can be counted, with noise over the
decision band added before the comparator and dout read at the centre of each
half-bit. Because dout is read twice in each bit and the high-pass droops a
level before it is read, a reading that saw all of the noise would err more
often than the equation says. The model's dout follows its latch through a lag
of delay/ln 2, which removes about half of that noise, so the transients fall
near the equation: with 2% ASK and the noise raised to 6, 8, 10 and 12 dB
they count 2.9e-2, 1.1e-2, 3.2e-3 and 3.0e-4 against the equation's 6.8e-2,
2.1e-2, 3.4e-3 and 1.8e-4. With the model's own noise and the index lowered until the
swing meets the 7.9 mV hysteresis, the hysteresis decides rather than the
noise, and the equation does not apply there.

Bench figures
-------------

The figures below are from `.ci/run` on a clean clone of commit 92347ba
(`signoff run signoff/demod.toml`, 2026-12-26), with every analog block
extracted. The run of commit 0f6c8e4, before the layout changes of 92347ba
(bbamp_network's filter plates joined over their full height, taps beside the
middles of its long sink nmos, and envdet's cc 0.2 um further from cg1), read
rf, venv, its step and the swing up to 0.2% higher, the offsets within
0.22 mV, the delays within 0.003 us, and the same on every other line but
loop.pm_amplify_deg (82.96), loop.lp_khz (79.78 and 71.2 at ss_cold and
ss_hot) and idd.pd_na (5.286 at ss_hot). The chain prints one set of analog
figures for each of its ten cases at 2% ASK and two at 20% ASK,
and the table gives their range. The four cases of the held streams print only
their wakes. amp_noise runs at ss_hot only, where its row applies, so
the other cells are empty.

.. list-table:: Sign-off figures (every block extracted)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - chain.rf_peak_mv
     - 105.2
     - 103.5
     - 104.6
     - 105.3
   * - chain.venv_dc_mv
     - 70.23
     - 90.25
     - 69.81
     - 54.04
   * - chain.venv_step_mv
     - 4.365
     - 4.927
     - 4.622
     - 3.643
   * - chain.env_tau_us
     - 0.4241
     - 0.3972
     - 0.1432
     - 0.3852
   * - chain.bit_errors
     - 0
     - 0
     - 0
     - 0
   * - chain.wake_us
     - 194.5
     - 194.5
     - 194.5
     - 194.5
   * - chain.wake_after_edge_us
     - 290
     - 290
     - 290
     - 290
   * - chain.wake_at_boundary_us
     - 245
     - 245
     - 245
     - 245
   * - chain.delay_us
     - 2.622 to 2.937
     - 2.998 to 3.639
     - 3.485 to 3.912
     - 2.12 to 2.306
   * - chain.swing_mv
     - 157.5 to 158.7
     - 181 to 182.6
     - 170 to 171.5
     - 119.3 to 120.1
   * - chain.release_offset_mv
     - -103.7 to 99.53
     - -109.3 to 105.1
     - -86.91 to 91.01
     - -92.88 to 86.88
   * - chain.bit1_offset_mv
     - -16.58 to 4.079
     - -33.83 to 2.902
     - -17.44 to 8.453
     - -13.14 to 1.42
   * - chain.dc_offset_mv
     - -12.12 to -2.535
     - -18.36 to -8.19
     - -10.22 to -0.6376
     - -7.184 to -3.475
   * - chain.bit_errors_ask20
     - 0
     - 0
     - 0
     - 0
   * - chain.dc_offset_ask20_mv
     - -143.3 to 56.1
     - -188 to 62.35
     - 72.02 to 81.85
     - 62.03 to 68.37
   * - chain.delay_ask20_us
     - 4.486 to 4.627
     - 5.439 to 5.772
     - 3.585 to 6.054
     - 2 to 2.166
   * - loop.pm_amplify_deg
     - 82.94
     - 91.03
     - 86.52
     - 86.71
   * - loop.pm_settle_deg
     - 68.72
     - 64.21
     - 67.47
     - 70.31
   * - loop.gain_db
     - 31.6
     - 31.64
     - 31.57
     - 31.51
   * - loop.hp_khz
     - 2.119
     - 2.228
     - 1.625
     - 2.8
   * - loop.lp_khz
     - 103.6
     - 79.74
     - 71.22
     - 114.8
   * - startup.enable_us
     - 12.9
     - 14.04
     - 16.11
     - 13.42
   * - startup.power_up_us
     - 22.12
     - 25.16
     - 25.57
     - 23.88
   * - startup.settle_enable_us
     - 37.23
     - 41.13
     - 46
     - 34.34
   * - startup.settle_power_up_us
     - 48.73
     - 57.05
     - 61.04
     - 45.64
   * - inject.transfer_db
     - -9.554
     - -9.548
     - -9.555
     - -9.626
   * - comparator.hysteresis_mv
     - 8.421
     - 8.817
     - 9.996
     - 7.472
   * - comparator.offset_mv
     - -0.06665
     - -0.02876
     - -0.1602
     - -0.08589
   * - comparator.delay_rise_us
     - 1.451
     - 1.449
     - 1.666
     - 1.321
   * - comparator.delay_fall_us
     - 2.058
     - 2.279
     - 2.351
     - 1.675
   * - idd.rx_ua
     - 1.185
     - 0.9839
     - 1.026
     - 1.528
   * - idd.pd_na
     - 3.851
     - 2.433
     - 5.287
     - 37.82
   * - idd.wake_pc
     - 307.4
     - 261.4
     - 261.4
     - 404.8
   * - amp_noise.vn_uvrms
     -
     -
     - 35.2
     -

The 2% step at venv is 3.6 to 4.9 mV and venv is 54 to 90 mV, 2 to 3% above
the run with only the amplifier drawn (4.26 mV and 68.5 mV at tt there),
since the doubler's extracted wiring and the drawn blocks' loads move the
carrier at rf from 104.1 to 105.2 mV at tt. Over the eight mismatch samples
at tt and at ss_hot every payload bit decodes and the wake is 194.5 us. The
worst delay over the samples is 3.33 us at tt and 4.46 us at ss_hot. The
centre of the levels lies between -20.46 and 5.27 mV over the tt samples, past
the 20 mV limit on sample 6 (signoff/pending), and between -18.71 and 5.34 mV
over the ss_hot samples. model_match reads -0.369 dB and the model's SNR at
0.6% ASK 21.0 dB.

CPU time
~~~~~~~~

The whole of `.ci/run` on a clean clone of commit 92347ba, which redraws parts
of bbamp_network and envdet and adds `make rules` (under 1 s), took 29.96
minutes of wall time and 209.2 CPU minutes (12443 s of user and 107 s of
system time) alone on the 8-core machine with an empty HOME, and ended
SIGNOFF OPEN with every failed item in signoff/pending. signoff/demod.toml's
rows took 27.9 minutes and its faults 31 s. The chain's carrier stage took
369, 359, 371 and 316 s at tt, ss_cold, ss_hot and ff_hot, read the same way
as below. The run ended 2 s inside the 30-minute budget. Runs of one circuit
have spread from 25.7 minutes (commit 493abf1, documents only on top of
b32e4d4, 177.4 CPU minutes) to 30.1 minutes, so the budget is not held with
margin.

The whole of `.ci/run` on a clean clone of commit b32e4d4, which only
restructures the chain's printing against 0f6c8e4, took 29.6 minutes of wall
time and 207.4 CPU minutes (12349 s of user and 96 s of system time) alone on
the 8-core machine with an empty HOME, ended SIGNOFF OPEN with every failed
item in signoff/pending, and gave the same results table as the run below.
signoff/demod.toml's rows took 27.7 minutes and its faults 26 s. The chain's
carrier stage took 385, 437, 518 and 389 s at tt, ss_cold, ss_hot and ff_hot,
read from the times at which signoff wrote its power-up deck and ngspice
finished the carrier log, one ngspice thread each on a busy machine. A run of
commit 2ce7152, which changes only documents against 0f6c8e4, took 28.5
minutes and 196.9 CPU minutes with the same table.

The whole of `.ci/run` on a clean clone of commit 0f6c8e4, every block
extracted, with the four cases of the held streams at each corner, took 29.5
minutes of wall time and 205.8 CPU minutes (12253 s of user and 96 s of system
time) alone on the 8-core machine with an empty HOME, and ended SIGNOFF OPEN
with every failed item in signoff/pending. signoff/demod.toml's rows took
27.5 minutes and its faults 22 s. The run of commit c202e51, which first
carried those cases as four-bit streams, took 30.1 minutes and 207.0 CPU
minutes and failed, because the model bench handed the chain a stream name
where the chain then took its bits. Read from the times at which signoff wrote
each run's files, the last mismatch sample at ss_hot started only when the
model bench ended, 20.9 minutes into the rows in the later run, and ended 6.4
minutes later, so that sample sets the length of the run; the margin to 30
minutes is half a minute.

The whole of `.ci/run` on a clean clone of commit c8840fb, every block
extracted, alone on the 8-core machine with an empty HOME, took 27.9
minutes of wall time and 197.8 CPU minutes (11777 s of user and 92 s of
system time), and ended SIGNOFF OPEN on signoff/demod.toml with every failed
item in signoff/pending. Against the last run with only the amplifier drawn
(commit 247a44f, 160.9 CPU minutes) it took 37 CPU minutes more; the share
of each bench was not measured.
A second clean run, on a fresh clone of main at commit 80cca23, which
changes only documents, ended the same way with the same results table in
28.3 minutes of wall time and 194.2 CPU minutes (11563 s of user and 91 s of
system time). In that run the chain's carrier stage took 401, 427, 336 and
320 s at tt, ss_cold, ss_hot and ff_hot, read from the times at which signoff
wrote its deck and ngspice finished its log, one ngspice thread each on a
busy machine; ngspice's own CPU time was not logged. The first run with every block
extracted, on commit 0ae098b, took 26.1 minutes and 182.2 CPU minutes
(10840 s of user and 88 s of system time) and failed on the two circuit
faults (Design failures). The tables below are of earlier commits, with
only the amplifier drawn.

The whole of `.ci/run` on a clean clone of commit 247a44f, alone on the
8-core machine with an empty HOME, took 22.7 minutes of wall time and
160.9 CPU minutes (9586 s of user and 68 s of system time). signoff/demod.toml's
rows took 22.0 minutes and its three planted faults 19 s. A second clean run on
commit 1875f9e, which changes only documents and comments, ended green in
21.1 minutes of wall time and 150.2 CPU minutes with the same results table. Against the runs
below, the chain runs two more cases at each corner (20% ASK), idd runs at
every corner for the row rx_current_corners and simulates 100 us more to
average after the release boost. The CPU time of each bench was not measured
again, so the table below is that of commit fe1175a.

The whole of `.ci/run` on a clean clone of commit fe1175a, alone on the
8-core machine with an empty HOME, took 22.5 minutes of wall time and
160.5 CPU minutes (9632 s of user and 76 s of system time), against 40.3
minutes and 250 CPU minutes here, and 74.5 minutes and 517 CPU minutes on
another machine, for commit 0b04f4c. signoff/bbamp.toml took under a minute
and signoff/demod.toml's rows 21.8 minutes, its three planted faults 16 s. A
second run on a clean clone of commit b4e3696, which changes only documents,
the pending list, a logic test and make check's printing of the pending list,
ended green in 19.6 minutes of wall time and 139.6 CPU minutes with the same
results table. The difference of 21 CPU minutes between the two runs of the
same circuits and benches was not traced.

signoff queues the chain's corners and its tt samples first, then the other
benches in the order of signoff/demod.toml, and the ss_hot samples last. The
model bench, which runs its own carrier stage, is listed right after the chain
so that it starts early and does not finish alone. In the CI run the eight
corner and tt sample runs that started first ended after 7.7 to 8.7 minutes,
the model bench ran from 10.4 to 16.5 minutes, and the ss_hot samples started
between 11.2 and 16.5 minutes and ended between 17.2 and 21.8 minutes. The
last of them started when the model bench ended and ran its last 1.4 minutes
alone.

Each bench alone at one corner (``signoff sim signoff/demod.toml BENCH
--corner C --samples 0``, run side by side on the idle machine after the CI
run, user CPU seconds):

.. list-table:: CPU time of each bench at one corner
   :header-rows: 1

   * - bench
     - corner
     - CPU s
     - runs in CI
   * - chain (carrier stage 273 s, ten injection cases about 20 s each)
     - tt
     - 476
     - 4 corners; 16 samples of the stage and four cases
   * - model (its own carrier stage, five block benches, two chain cases, two model runs)
     - tt
     - 388
     - 1
   * - logic
     - tt
     - 57
     - 1
   * - flow
     - tt
     - 68
     - 1
   * - startup
     - tt
     - 44
     - 4
   * - loop
     - tt
     - 36
     - 4
   * - idd
     - tt
     - 21
     - 2
   * - amp_noise
     - ss_hot
     - 14
     - 1
   * - inject
     - tt
     - 7.6
     - 4, and 4 under its fault
   * - comparator
     - tt
     - 7.4
     - 4, and 4 under its fault
   * - reset
     - tt
     - 0.7
     - 1, and 1 under its fault

The carrier stage runs 21 times (4 corners, 16 mismatch samples and the
model bench), about 97 CPU minutes or 60% of the run, and the injection cases
of the chain about 40 CPU minutes. With every core busy the CPU times of a run
read about 10% higher than alone.

Design failures
---------------

Each failure below was met while the first cut was brought up, with its cause
and the fix that the design now carries.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - failure
     - cause
     - fix
   * - Bias reference oscillated
     - Positive feedback through the capacitance of the core's gate node gave
       a right-half-plane pole.
     - 0.6 pF MIM on d1, and the output mirrors moved off the core onto their
       own master diode.
   * - Bias collapsed after start-up
     - A strong kick that ended early let M1 discharge d1, and the follower
       cannot pull the gate node down.
     - A long-channel kick device whose current fades as a copy of the core
       current charges its node.
   * - vref burst to 0.98 V at en
     - PMOS gates floated low in power-down.
     - d2 is pulled to vdd while en is low.
   * - Power-down current of 143 nA at ff_hot
     - lv NMOS gate leakage of about 4.8 nA/um2 at 1.32 V, and more channel
       leakage in long NMOS than in minimum-length ones.
     - Minimum-size stacked NMOS switches, series switches in the output
       mirrors. The receiver now draws 31 nA there.
   * - Comparator lost its latch at ff_hot
     - NMOS loads reached only about 0.1 V of gate voltage, so their output
       conductance broke the positive feedback.
     - NMOS input pair with PMOS cross-coupled loads.
   * - High-pass at 90 kHz at ff_hot
     - NMOS diodes at 1.25 nA had a Vgs below 4 UT, so their copies ran three
       to four times high.
     - Diodes run at the current density of the devices they feed.
   * - Closed-loop gain of 31.3 dB
     - Separately biased NMOS cascodes left the folding sinks in triode.
     - Self-cascode folding mirror with a 23:1 W/L ratio, 66 to 71 dB of OTA
       gain.
   * - Loop peaking at ss_hot
     - The comparator's input pair coupled vout into vmid, which fed back
       through the OTA's non-inverting input with a gain of 41.
     - The OTA takes its reference from the internal filtered node vfilter,
       and the comparator takes vref through a 30 kohm link.
   * - Leakage into vg at 85 C
     - Gate tunnelling of large pseudo-resistor devices and the well junction
       of the PMOS settle switch.
     - 0.15/1 um pseudo-resistor devices, switch wells on vout and vref.
   * - Amplifier dead at ss_cold
     - The PMOS cascode bias came from a device whose gate was the folding
       node, so with that node near zero the cascodes stayed off.
     - The cascode bias has its own NMOS diode fed by a copy of ibias_ota.
   * - vout drifted 50 mV after release at ss_hot
     - The pseudo-resistor's centre and middle nodes floated during settle,
       and its gate bias took 80 us to come up through 2.5 nA sinks with
       long gates.
     - Centre and middle nodes are held to vout while settle is high. The
       gate-bias reference runs at 10 nA in a short diode with stacked sinks,
       within 0.4 mV of final at release.
   * - Operating point failed at ss_cold in the chain
     - Newton found no solution for the whole receiver in power-down, and the
       transient fallback gave NaN.
     - The chain powers up from zero (supply ramp over 5 us, uic), which is
       also the state that a tag meets.
   * - Carrier below the plan's budget
     - 1 pF of pad, ESD and package capacitance at rf and the inductor's loss.
     - None within the doubler. The chain runs on the venv that the carrier
       stage gives at each corner.
   * - Doubler gate bias took 22 us after ibd
     - The 0.49 pF hold capacitors on g1 and g2 were charged only by the
       10 nA replica copies.
     - A boost of 1.1 to 1.7 uA into each replica, ended by a 38 fF timer that
       a copy of ibd charges, so it leaves no static current.
   * - Doubler input resistance of 3.7 kohm
     - M1 and M2 at L = 0.25 um were biased too strongly.
     - Minimum length, which gives about 37 kohm.
   * - Carrier stage took 25 CPU minutes
     - 150 PSP devices of the whole top at 48 points per carrier period.
     - 2.5 us at each ASK level, which reads within 1% of a 20 us stage.
   * - NBL.a errors from ntap1
     - The tap's own nBuLay merged with the nBuLay that the kit's rules
       derive from wide wells, leaving slivers under 1 um.
     - N-taps drawn as active, contacts and metal1 only.
   * - Latch-up spacing (LU.a, LU.b)
     - Long device rows without taps; and the middles of seven of the
       network's sink nmos over 40 um long (l = 20 um, two fingers) lay
       over 20 um from every tap.
     - A tap at least every 18 um of a row, and a tap in the channel
       beside the middle of any nmos longer than 36 um.
   * - Space beside wide metal5 (M5.f)
     - The network's two filter plates were joined only along their foot,
       which left a 0.3 um slot between them; envdet's cc plate (x) lay
       0.5 um from cg1's (vss). Plates over 10 um wide need 0.6 um.
     - The filter plates are joined over their full height; cc sits
       0.7 um from cg1.
   * - vout shorted to vss in the first layout
     - The load capacitor's via island merged into the vss plate.
     - The plates join along the bottom only, with a longer tongue.
   * - No operating point on the extracted network
     - The flat extracted netlist carries none of the schematic's
       .nodeset hints.
     - The hints sit in the parent bbamp with schematic names, which
       signoff maps.
   * - vg coupled 52 fF to vout and 14 fF to settleb
     - Alphabetical track order put vg between vin and vout.
     - vg and vfilter run between vss shields; vg to vout is now 2 fF and
       settleb to vg 0.8 fF.
   * - vout coupled 8 fF into vfilter
     - The closed-loop gain of about 42 multiplied it into a bend of the
       loop gain.
     - Shielding, now about 1 fF.
   * - Pseudo-resistor inner nodes at 83 to 90 fF
     - The element became an RC line, with a 0.4 dB bump and a 43 kHz
       low-pass at tt.
     - All its devices in one row on the lowest tracks with shared source
       bars, now 10 to 14 fF.
   * - Chain three times slower on the extracted amplifier
     - Magic writes each finger as a device.
     - Fingers merged back by layout/fingers.py.
   * - No loop operating point with the real neighbours
     - Newton lands on a rejected state, and ngspice's 10 us fallback
       ends before the bias starts.
     - An optran of 400 us with a 20 us ramp and settle released by a
       timer, as the logic does.
   * - Transient operating point stopped with 'timestep too small'
     - A kit buffer switching inside optran at ff, 1.32 V, -40 C.
     - settle driven by a smooth bench source through 1 kohm, and a 1 us
       optran step.
   * - uic started from .nodeset values
     - ngspice takes a .nodeset as the initial value under uic.
     - The amplifier's gigaohm nodes set to zero by .ic in the startup
       and chain benches, and a guard in startup that its start is
       discharged.
   * - OTA bias boost doubled power-down current at tt
     - Leakage of the 10 um boost sink.
     - A stacked en switch.
   * - Comparator delay of 3.3 us on the slow return edge at ss_hot
     - The off side of the latch rests near vdd and must swing about 0.35
       V on a few nanoamperes.
     - 100 nA tail, l = 4 um latch loads, 50 nA pull-down.
   * - Bit 1 lost at ss_cold on the drawn amplifier, wake 295.5 us
     - The pseudo-resistor's gates were still 0.4 V above their working level
       at release, because nref, with 0.4 pF of wiring to the sink stacks,
       charged from 10 nA.
     - The nref diode and its source four times wider, 40 nA.
   * - High-pass corner 0.73 kHz at tt after that fix
     - The nref source was drawn with 2 um fingers against the 0.5 um
       fingers of the ipr diode, and the mirror ratio follows finger width.
     - The source drawn as four copies of the ipr diode, with taps between
       for the latch-up spacing.
   * - inject_ratio read -7.65 dB at ss_cold after the OTA bias went to
       75 nA
     - Newton, gmin and source stepping failed, and ngspice's fallback landed
       in a state that is not the running one.
     - The operating points come from a 400 us transient after a 20 us ramp,
       and the l-match, which stopped that transient and carries no DC to
       the doubler behind Cc, is replaced by its 50 ohm path.
   * - amp_noise stopped at ss_hot with timestep too small in the CI run of
       commit 7044037
     - The transient that gives its operating point stepped at up to 1 us
       through the release of settle.
     - Steps of at most 0.5 us, as the loop bench.
   * - The chain bench gave no value at any corner in the CI run of commit
       f69d0fe (78 minutes of wall time)
     - The run shared the 8 cores with up to 17 other simulations, and every
       chain run passed signoff's 30 minute limit.
     - The chain bench may take 45 minutes, and CI runs alone on the machine.
   * - The logic bench saw no settle pulse when test mode was entered from
       receive
     - The bench raised test_req exactly at a clock edge. In the zero-delay
       simulation the test_en register took the new level while the settle
       counter still saw no mode change.
     - rx_req and test_req are synchronous to clk, so the bench changes them
       1 us after an edge, inside the input delay of the flow's constraints.
   * - The model's vamp ran 2.5 V from vmid when test mode was entered
       without a resettle
     - The model's output had no limit.
     - The output saturates 0.1 V from either rail through a softplus, which
       leaves the middle linear.
   * - The model's SNR for 0.6% ASK ignored the centre of vamp's levels
     - vamp's two levels sit 43 mV below vmid at 2% ASK and 6.9 mV below at
       0.6% on the transistors (tt), a shift that grows as the swing to the
       power 1.5, so the output is not centred as the SNR equation assumed.
     - The model bench runs the transistor chain at both indices and takes the
       centre's power law from them, and the SNR holds the smaller distance
       from the shifted levels to the trip point.
   * - The carrier stage collapsed on mismatch draws at ss_cold
     - Newton, gmin and source stepping failed on the stage's operating point
       and ngspice's silent transient fallback left the doubler's floating
       gates in a false state.
     - The stage powers up first and takes its node voltages as .nodeset
       hints, and a fallback that the deck did not ask for fails the bench.
   * - The carrier run resumed with uic from the power-up's node voltages read
       venv 12% low and still rising
     - wrnodev writes only named nodes, so the PSP models' internal nodes
       started at zero and took charge from the floating gates.
     - The written voltages serve as .nodeset hints for a Newton operating
       point, which solves the internal nodes too.
   * - The carrier stage read venv 2.6% and its step 2.5% high, and gear
       moved them unevenly with its tolerance
     - Gear damps and detunes the Q = 30 match, and the trapezoidal rule
       detunes it by its frequency warping at a uniform step.
     - Trapezoidal rule at a uniform 40 ps with the source prewarped to the
       frequency whose image is the carrier, within 0.1% of a 10 ps reference.
   * - The model's SNR read about 6.5 dB high
     - The noise was taken over 1 to 50 kHz, while the comparator sees vamp's
       noise from below 1 kHz to its own bandwidth.
     - The SNR takes the noise of vamp against vmid from 10 Hz to 1/(2 t_d).
   * - vamp's levels centred 38 to 63 mV below vmid at 2% ASK
     - Each pseudo-resistor pair is current-limited at the output swing, and
       its middle, gate and copy nodes pump charge from vout into centre.
     - Follower and copy at 0.3/1 um, each element's bias drawn beside its
       pair, a compensated MIM divider on centre, ipr at 13 nA (see Centre of
       the levels).
   * - Follower and copy at 0.15/1 um raised the high-pass corner at ff_hot
       to 3.3 kHz
     - The smaller pair shifts the replica bias of the element, not only the
       middle node's capacitance.
     - 0.3/1 um, 2.54 kHz at ff_hot before ipr was raised.
   * - An OTA boost while settle was high moved vamp by about 78 mV at release
     - The OTA's offset moves by about 1.9 mV between 75 and 40 nA of bias,
       and the closed loop gains it 41 times when the boost ends.
     - Dropped. Only the pseudo-resistor bias is boosted, whose end moves no
       level.
   * - A release boost of five times lost the first return at ss_cold, and
       one of 125 to 145 us left up to 37 mV of centre offset in the payload
     - The output recentred past vmid within the half-bit, and a long boost
       ends with the centre displaced by its last half-bit.
     - 2.5 times, ending 53 to 61 us after release.
   * - The amplifier noise bench's optran stopped at ff, 1.32 V, -40 C
     - Timestep too small at settle, once settle also drove the release
       timer's clear switch, since the bench drove it through 1 kohm with no
       capacitance.
     - 10 fF of wire load on settle in the four benches that drive it so.
   * - The planted comparator and inject faults stopped at ss_cold
     - Timestep too small at the bias block's enb and in the inject bench's
       transient operating point, after ipr went to 13 nA. The faults were
       not caught, because their runs gave no value.
     - 10 fF of wire load on enb, which drives gates across the block. Both
       faults fail their rows at every corner again.
   * - A layout script stopped with 'PCell nmos not found' under make -j
     - The kit's PCell library writes its preprocessed modules to one fixed
       name in the temporary folder and deletes them after loading, so two
       KLayout runs at once remove each other's file.
     - make gives each layout run a temporary folder of its own (TMPDIR).
   * - DRC found gate contacts 15 nm outside the poly bar (Cnt.g) on
       multi-finger devices of l = 0.13 um
     - layout/kit.py's gate bar spans the fingers' poly, and the end
       fingers' contacts reach past it at that length.
     - envdet's doubler widens its gate bars; the other three new blocks
       have no multi-finger device at that length.
   * - The receiver's start-up after a supply ramp read 67.0 us at tt on the
       first cut of the bias layout
     - Long shared channels put 60 to 180 fF on the core, timer and ladder
       nets.
     - Bias redrawn with short nets; the row still misses at ss_cold and
       ss_hot (Rows not met).
   * - make chain-carrier stopped 0.7 ns into the logic's first clock edge
       at 10 us, with timestep too small at the supply source's branch, on
       the extracted receiver
     - Not found. The same instant stopped the run under gear and with
       every option tried (Receive mode from the carrier), and a copy with
       the clock's first edge at 6 us crossed it.
     - None yet; listed in signoff/pending (chain-carrier-extracted).
   * - The planted inject and comparator faults gave no value in the first
       CI run with every block extracted (commit 0ae098b)
     - They patched only ip/inject.spice and ip/comparator.spice, which then
       no longer matched the drawn blocks, so signoff refused the extracted
       netlists.
     - Each fault now draws the same slip in the layout script too, and its
       build remakes the block's extracted netlist.
   * - The first correct bit came at 290 us when release fell 5 us after a
       mid-bit edge and the next bit differed, and at 245 us when release fell
       at a boundary between two different bits
     - dout keeps its settle state until the first envelope change after
       release moves it. The chain's streams repeated their first bit, so an
       edge always came before the first checked window.
     - None; the held streams run in the chain as rows wake_held_after_edge
       and wake_held_at_boundary, listed in signoff/pending (Rows not met).

Runs outside CI
---------------

These runs are too long for CI. Each is a make target that runs on one core
per simulation, and its figures are recorded here with the command that made
them. Each table names its commit and says whether the blocks were
schematics with estimated wire loads, the drawn amplifier with the other
blocks on the schematic, or the whole receiver extracted.

Carrier bench, 20 us
~~~~~~~~~~~~~~~~~~~~

``make carrier`` runs the chain's carrier stage for 10 us at each ASK level
(``signoff sim runs/long.toml carrier --corner C --at hold=10u --at after=10u``)
at every corner. The chain's own stage holds each level for 2.5 us and 2 us.
The table below is from the first cut, when the stage still ran gear from a
Newton start (20 us runs at commit a2c63cb, the chain's stage from the CI run
of commit 2ffea9d), and make carrier has not been run on the stage of
commit 697d6ab.

.. list-table:: Carrier bench against the chain's stage (schematic)
   :header-rows: 1

   * - corner
     - venv_dc_mv, 20 us
     - venv_dc_mv, stage
     - venv_step_mv, 20 us
     - venv_step_mv, stage
     - CPU time, 20 us
   * - tt
     - 69.89
     - 69.8
     - 4.505
     - 4.55
     - 42 min
   * - ss_cold
     - 89.28
     - 89.4
     - 5.253
     - 5.16
     - 43 min
   * - ss_hot
     - 69.59
     - 69.4
     - 4.543
     - 4.61
     - 45 min
   * - ff_hot
     - 53.80
     - 53.7
     - 3.716
     - 3.76
     - 43 min

The stage reads the DC level within 0.3% and the step within 1.8% of the
20 us bench at every corner, so the chain keeps its shorter stage. The 20 us
runs were made on the schematic at commit a2c63cb, before the amplifier was
drawn, with the power-down part of the deck still starting its carrier at
zero time, so their venv_off_mv of -1.2 to -4.7 mV is the settling tail
described below.

``make carrier`` was run again with every block extracted (``/usr/bin/time
-v make -j 4 carrier`` at commit c865cea, before the bias layout was redrawn,
which changes no net of the doubler; 6192 s of user time, 103 CPU minutes, 27
minutes of wall time), on the stage's trapezoidal 40 ps step and prewarped
source. Against the schematic's 20 us runs of the table above, the doubler's
extracted wiring (rf 8 fF, x 38.6 fF, venv 14.1 fF) moves the DC level by
+0.5 to +0.8% and the step by +0.1 to +0.5%, and the carrier at rf sits at 103
to 105 mV. At tt the chain's stage, every block extracted (CI run of commit
c8840fb), reads 4.370 mV of step against 4.510 mV here, 3.1% low, which is
the pending row carrier-stage-holds.

.. list-table:: Carrier bench, 20 us, extracted receiver (commit c865cea)
   :header-rows: 1

   * - corner
     - venv_dc_mv (schematic)
     - venv_step_mv (schematic)
     - rf_peak_mv
     - env_tau_us
     - venv_off_mv
   * - tt
     - 70.27 (69.89)
     - 4.510 (4.505)
     - 105.3
     - 0.419
     - 2.51
   * - ss_cold
     - 89.96 (89.28)
     - 5.278 (5.253)
     - 103.37
     - 0.373
     - 0.008
   * - ss_hot
     - 70.17 (69.59)
     - 4.566 (4.543)
     - 104.62
     - 0.444
     - 1.43
   * - ff_hot
     - 54.08 (53.80)
     - 3.729 (3.716)
     - 105.39
     - 0.372
     - 4.70

A run of the stage at tt with the largest step raised from 50 ps to 1 ns
(``signoff sim runs/long.toml carrier --corner tt --at max_step=1n``) read
69.77 mV of DC and 4.550 mV of step, against 69.8 and 4.55 mV at 50 ps. The
truncation-error control keeps the step near 50 ps while the carrier is on,
so the run took about as long, but it lets the full-carrier chain cross the
50 us of settling without a carrier in a few CPU minutes.

In the en-low run of make carrier the receiver starts from zero with the
supply ramping (uic), because Newton finds no operating point for it in
power-down. With the carrier on from zero time, that start left a settling tail
on venv through Cg, and venv_off_mv read -1.2 to -5.5 mV. The carrier now
starts 10 us into the run, which ngspice crosses in large steps. The chain's
stage no longer runs this case, since no row reads it. The stage's reference
runs (``signoff sim signoff/demod.toml carrier --corner C --at max_step=10p``,
which make carrier-reference runs on runs/long.toml) read venv_off_mv of 1.48,
0.003, 1.10 and 4.69 mV at tt, ss_cold, ss_hot and ff_hot.

Receive mode from the carrier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/chain_carrier.sp now integrates the carrier as the chain's stage
does: trapezoidal at reltol 3e-4 with a largest step of 40 ps
(CARRIER_MAX_STEP) and the source's frequency prewarped so that its image
under the trapezoidal rule at that step is the carrier. The earlier runs
further below used gear at reltol 1e-4 with an error-controlled step, the
setting that read the chain's stage 2.5% high on the level and the step.

On the extracted receiver (``make chain-carrier`` at commit 0086092, every
block extracted, ``CARRIER_BITS=1``) both polarities stopped at 10.0007 us
with timestep too small at the supply source's branch, 0.7 ns into the rising
edge of the logic's first clock, after 945 s of user time for the two (8
minutes of wall time). en was still low and settle high. Copies of the rise
polarity's configured deck, run with ngspice outside signoff and stopped at
10.6 us, stopped at the same instant with xmu=0.4, with gmin 1e-15 and rshunt
1e12, with itl4=100, with abstol 1e-10 and vntol 1e-5, and under gear at
reltol 3e-4. The same deck with the clock's first edge moved to 6 us crossed
that edge and was stopped past 6.7 us, still running. The cause was not found, so no bit was decided
from the carrier on the drawn receiver; the run stands in signoff/pending
(chain-carrier-extracted). Each of those copies took about 12 minutes of CPU
time to reach 10 us.

``make chain-carrier CARRIER_MAX_STEP=1n`` (``signoff sim runs/long.toml
chain_carrier --corner tt``, started at commit a2c63cb on the schematic) feeds
the whole receiver from the 50 ohm source at -28 dBm through the L-match, with
test_en low, so the doubler is biased, and demod_ctrl in d_cosim. It runs both
release polarities side by side, one core each. The carrier is off while the
bias settles and starts 3 us before release, and the stream is placed so that
bit 0's mid-bit edge comes 5 us after release. With ``CARRIER_BITS=1`` the run
covers bit 0 only, 60 us of carrier in a 117 us run. Bit 0 decided is a wake of
100 us. The largest step is left to the truncation-error control (1 ns), which
the carrier stage showed to read the envelope as the 50 ps step does.

A second run, ``make chain-carrier CARRIER_MAX_STEP=1n`` at commit 5e9152b
(the amplifier drawn and extracted as in the CI run of commit 6ec2c32, before
the repair of commit d47525c), ended 1 us after bit 0's second window. It
decoded bit 0 in both polarities and woke at 100 us in both, with settle
released 50.0 us after en. It took 23797 s of user time for the two
polarities together (3 h 49 min of wall time on a shared machine). The make
target then stopped at its last line, which reads run.log where a command
bench writes command.log, so the figures were read from command.log. Its
venv figures (36.8 and 70.1 mV of DC, 37.8 and -30.9 mV of step) are wrong:
the first window lay before the carrier started. The window is mended in
achtag/carrier_chain.py since, and the run was not repeated. The run did
not cover the later bits, the other corners, or the amplifier of commit
d47525c.

The first run did not finish. After 3 h 39 min of CPU time per polarity (4 h 16 min
of wall time, the machine shared with the sign-off runs) both simulations were
still running when the working session ended, so no bit was decided and there
is no result. The estimate from the carrier stage had been about 2 CPU hours
per polarity (1.85 CPU minutes per microsecond of carrier). The 1 ns largest
step gave no saving once the carrier was on, and the truncation-error control
may take shorter steps than 50 ps around the logic's edges. The next attempt
should keep ``CARRIER_BITS=1``, start with the time it needs (at least 5 CPU
hours per polarity), and print its progress.

Crossings
~~~~~~~~~

``make crossings`` (``signoff run crossings/crossings.toml -j 2``) runs each
block's shortest bench at the crossings of the specification's ranges, with
the project's limits at every crossing. The crossings are slow and cold at
1.08 V (the locked ss_cold), fast and hot at 1.08 V, fast and cold at 1.32 V,
slow transistors with bcs passives, cold and at 1.08 V (the highest thresholds
against the lowest rhigh, so the largest bias currents meet the least
headroom), and fast transistors with wcs passives, hot and at 1.32 V (the
smallest bias currents against the most leakage). The table was made on the
schematic before the amplifier was drawn and before the 0.17 pF output load,
in about 7 CPU minutes for all but the carrier stage, which took 12 to 13 CPU
minutes a crossing (``signoff sim crossings/crossings.toml carrier --corner C``;
the ss_cold_lo figures are the CI run's chain stage at ss_cold). Rows that the
specification sets at one corner only (receive current, power-down current
and noise) are printed here for information.

.. list-table:: Crossings (schematic)
   :header-rows: 1

   * - figure
     - ss_cold_lo
     - ff_hot_lo
     - ff_cold_hi
     - ss_bcs_cold_lo
     - ff_wcs_hot_hi
   * - carrier venv_dc_mv, venv_step_mv
     - 89.4, 5.16
     - 53.09, 3.722
     - 72.23, 4.604
     - 80.08, 4.803
     - 55.87, 4.692
   * - idd.rx_ua
     - 1.046
     - 1.521
     - 1.564
     - 1.843
     - 0.924
   * - idd.pd_na
     - 1.79
     - 32.4
     - 2.51
     - 1.80
     - 36.0
   * - amp_noise.vn_uvrms
     - 22.0
     - 33.2
     - 24.9
     - 24.7
     - 33.5
   * - loop.pm_amplify_deg, pm_settle_deg
     - 94.4, 73.5
     - 91.2, 82.4
     - 93.2, 83.6
     - 96.8, 63.2
     - 92.1, 88.3
   * - loop.hp_khz (row 0.8 to 3)
     - 1.73
     - 2.89
     - 3.02, missed
     - 3.77, missed
     - 1.56
   * - loop.lp_khz
     - 57.7
     - 71.2
     - 109.7
     - 99.0
     - 40.6
   * - startup.enable_us, power_up_us
     - 9.2, 26.5
     - 9.3, 16.7
     - 6.6, 18.9
     - 6.3, 24.4
     - 23.9, 34.3
   * - startup.settle_enable_us, settle_power_up_us (row 50)
     - 30.2, 48.0
     - 23.2, 33.1
     - 26.1, 32.7
     - 19.0, 37.7
     - 63.7, 74.2, missed
   * - inject.transfer_db
     - -9.548
     - -9.615
     - -9.560
     - -9.551
     - -9.670
   * - comparator hysteresis_mv, offset_mv
     - 8.63, 0.002
     - 8.67, 0.003
     - 7.66, 0.021
     - 7.81, 0.009
     - 10.61, -0.011
   * - comparator delay_rise_us, delay_fall_us
     - 3.81, 3.72
     - 3.50, 2.68
     - 3.00, 2.74
     - 2.82, 2.76
     - 4.23, 3.30

The loop bench now finds its operating point at ff, 1.32 V, -40 C, where the
first cut could not tell a dead amplifier from a Newton artefact. Three misses
are listed in signoff/pending and not mended. The high-pass corner follows ipr,
which follows the VGS/R core current (+76% at ss_bcs_cold_lo), and its spread
over the corners and crossings is 1.33 to 3.77 kHz, a ratio of 2.8 inside the
window's 3.75, so a bias about 0.75 times the present one would place it at
about 1.0 to 2.8 kHz. At ff_wcs_hot_hi the core's VGS is only 93 mV (about
3.5 UT), and the reference current creeps from 30 to 80 us after its kick has
ended.

The crossings were run again on the drawn amplifier after commit d47525c
(``signoff run crossings/crossings.toml -j 3`` on a clean clone of commit
f69d0fe, 16 CPU minutes and 5.6 minutes of wall time). signoff ran every bench
but the carrier stage and the comparator, which no row of that configuration
uses, so the carrier and comparator lines of the table above still come from
the schematic run. The misses are the same three: the high-pass corner reads
3.03 kHz at ff_cold_hi and 3.75 kHz at ss_bcs_cold_lo, and the settling rows
read 63.7 and 74.1 us at ff_wcs_hot_hi.

.. list-table:: Crossings on the drawn amplifier, commit f69d0fe
   :header-rows: 1

   * - figure
     - ss_cold_lo
     - ff_hot_lo
     - ff_cold_hi
     - ss_bcs_cold_lo
     - ff_wcs_hot_hi
   * - idd.rx_ua
     - 1.548
     - 2.257
     - 2.259
     - 2.719
     - 1.344
   * - idd.pd_na
     - 2.49
     - 33.1
     - 3.12
     - 2.50
     - 36.5
   * - amp_noise.vn_uvrms
     - 20.6
     - 31.4
     - 24.1
     - 24.2
     - 30.1
   * - loop.pm_amplify_deg, pm_settle_deg
     - 93.3, 65.6
     - 90.9, 73.7
     - 95.2, 69.8
     - 93.3, 56.6
     - 94.0, 78.7
   * - loop.hp_khz (row 0.8 to 3)
     - 1.73
     - 2.94
     - 3.03, missed
     - 3.75, missed
     - 1.62
   * - startup.enable_us, power_up_us
     - 9.2, 26.5
     - 9.3, 16.7
     - 6.5, 18.9
     - 6.3, 24.4
     - 23.9, 34.3
   * - startup.settle_enable_us, settle_power_up_us (row 50)
     - 30.8, 48.6
     - 23.5, 33.5
     - 25.9, 31.7
     - 19.3, 37.8
     - 63.7, 74.1, missed
   * - inject.transfer_db
     - -9.548
     - -9.615
     - -9.560
     - -9.551
     - -9.670

The receive current of 2.72 uA at ss_bcs_cold_lo lies above the 2.5 uA that
the specification sets at typical only, because every bias current follows
the VGS/R core current, which runs highest there.

After the current cut and the centre mend the crossings were run once more
(``make crossings`` on the working tree of that revision, with ipr at 13 nA,
before the 10 fF wire loads on settle and enb were added, 12.9 CPU minutes and
10.8 minutes of wall time beside another run). The noise bench stopped at
ff_cold_hi with timestep too small at settle, and the noise line comes from
``signoff sim crossings/crossings.toml amp_noise`` after the settle load was
added. The receive current now stays under 2.5 uA at every crossing. The
high-pass corner misses at the same two crossings, further than before,
because ipr went from 10 to 13 nA to mend the centre at ss_cold, and the
settling rows still miss at ff_wcs_hot_hi.

.. list-table:: Crossings after the current cut and the centre mend
   :header-rows: 1

   * - figure
     - ss_cold_lo
     - ff_hot_lo
     - ff_cold_hi
     - ss_bcs_cold_lo
     - ff_wcs_hot_hi
   * - idd.rx_ua (row 2.5)
     - 0.985
     - 1.426
     - 1.447
     - 1.735
     - 1.443
   * - idd.pd_na
     - 2.37
     - 34.3
     - 3.15
     - 2.38
     - 37.7
   * - amp_noise.vn_uvrms
     - 25.5
     - 36.2
     - 26.8
     - 29.1
     - 37.9
   * - loop.pm_amplify_deg, pm_settle_deg
     - 83.8, 64.5
     - 86.1, 70.3
     - 88.0, 70.6
     - 91.3, 55.3
     - 89.0, 76.1
   * - loop.hp_khz (row 0.8 to 3)
     - 2.22
     - 2.96
     - 3.07, missed
     - 4.74, missed
     - 1.72
   * - startup.enable_us, power_up_us
     - 9.6, 26.9
     - 9.6, 16.5
     - 6.8, 19.2
     - 6.5, 24.5
     - 24.3, 34.7
   * - startup.settle_enable_us, settle_power_up_us (row 50)
     - 30.9, 48.8
     - 23.9, 34.5
     - 26.8, 34.7
     - 20.2, 40.1
     - 64.8, 75.3, missed
   * - inject.transfer_db
     - -9.548
     - -9.615
     - -9.560
     - -9.551
     - -9.670

The crossings were run on the extracted receiver (``/usr/bin/time -v signoff
run crossings/crossings.toml -j 3`` at commit c8aa934, 734 s of user time,
12.2 CPU minutes, 4.4 minutes of wall time beside two other simulations).
signoff ran the benches that the configuration's rows read; the carrier
stage and the comparator bench, which no row of it uses, were not run. It
ended SIGNOFF FAIL on the rows below that are marked missed, all of them
listed in signoff/pending: the high-pass corner at ff_cold_hi and
ss_bcs_cold_lo, the settling rows at ff_wcs_hot_hi, and the settling after a
supply ramp at ss_cold_lo, which is the ss_cold corner's miss.

.. list-table:: Crossings on the extracted receiver, commit c8aa934
   :header-rows: 1

   * - figure
     - ss_cold_lo
     - ff_hot_lo
     - ff_cold_hi
     - ss_bcs_cold_lo
     - ff_wcs_hot_hi
   * - idd.rx_ua (row 2.5)
     - 0.984
     - 1.425
     - 1.534
     - 1.820
     - 1.460
   * - idd.pd_na (row 100)
     - 2.4
     - 34.4
     - 3.2
     - 2.4
     - 37.6
   * - amp_noise.vn_uvrms (row 60)
     - 25.5
     - 36.1
     - 26.7
     - 29.2
     - 37.6
   * - loop.pm_amplify_deg, pm_settle_deg (row 45)
     - 91.0, 64.2
     - 86.7, 70.3
     - 80.8, 70.4
     - 75.5, 54.7
     - 88.6, 76.1
   * - loop.hp_khz (row 0.8 to 3)
     - 2.23
     - 2.95
     - 3.37 missed
     - 4.74 missed
     - 1.73
   * - startup.enable_us, power_up_us (row 50)
     - 14.0, 25.2
     - 13.2, 21.3
     - 10.4, 19.2
     - 8.7, 26.2
     - 31.9, 36.8
   * - startup.settle_enable_us, settle_power_up_us (row 50)
     - 41.1, 57.0 missed
     - 34.6, 44.9
     - 23.7, 35.8
     - 25.6, 43.5
     - 79.8 missed, 84.8 missed
   * - inject.transfer_db
     - -9.548
     - -9.615
     - -9.559
     - -9.551
     - -9.670

Rows met after several attempts
-------------------------------

startup_settle_power_up
~~~~~~~~~~~~~~~~~~~~~~~

The row holds ibd, the reference, vref, vmid and the doubler's gate bias
(g1 and g2, each against x) within 0.2% of final within 50 us of the start of
a 20 us supply ramp, with test_en low.

1. First cut: 53.1 us at tt, 66.6 us at ss_cold and 56.2 us at ss_hot (startup
   bench, schematic). The replica hold capacitors charged from 10 nA, and the
   OTA's cascode bias came up late, which pulled vref down by up to 40 mV when
   the OTA woke.
2. The OTA's cascode bias was given its own diode, and the replicas got the
   self-ending boost: 40.9 us at tt, 56.6 us at ss_cold and 46.9 us at
   ss_hot. ss_cold still misses because the amplifier's output slews from
   0.23 to 0.49 V at about 18 mV/us once the OTA wakes, and the 36 nA that
   this drives through Cg lifts venv, and x with it, by about 1.2 mV until
   57 us.
3. Before the third attempt the bench was found to start from the amplifier's
   .nodeset values rather than from zero, because ngspice takes a .nodeset as
   the initial value under uic. With those nodes set to zero by .ic, the first
   cut read 56.7 us at ss_cold, so the miss stood. The third attempt speeds up
   the amplifier's power-up slew instead of slowing it: a self-ending boost of
   about twice the OTA bias (85 nA at ss_cold), ended by a 90 fF timer charged
   from d2 and stacked behind an en switch, so it draws no static current and
   no power-down leakage. The slew now ends at 45 us instead of about 60 us at
   ss_cold, and the row reads 36.6, 48.0, 47.5 and 34.4 us at tt, ss_cold,
   ss_hot and ff_hot (startup bench, schematic). The end of the boost dips ibd
   by 17% and vamp by 16 mV for about 3 us, and that dip sets the 48.0 us.
   Variants with a 0.38 pF timer (82.8 us at tt) and with a 7 nA timer on
   0.15 pF or 56 fF (58.7 and 53.0 us at ss_cold) missed.

dout_delay and wake on the drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row dout_delay holds the worst delay from an envelope edge after release
to the dout edge within 8 us, at every corner and over the mismatch samples at
tt and ss_hot. The slowest edge is the first half-bit back at the level held
at release, and when it misses the 10 us window bit 1 is lost and the wake
grows by 100 us.

1. First cut: 9.45 us at ss_hot and 8.4 us at ss_cold (chain bench,
   schematic), from the first half-bit back at the level held at release.
2. The comparator's tail went from 50 to 100 nA, its latch loads from l = 8 um
   to 4 um and its pull-down from 25 to 50 nA, which cut its own delay on this
   edge from about 3.3 to 1.4 us. The chain then read 5.42, 7.42, 8.45 and
   3.12 us at tt, ss_cold, ss_hot and ff_hot, and up to 9.37 us over mismatch
   samples at ss_hot. The return edge lands only 30 to 40 mV past vmid behind
   the amplifier's 38 kHz low-pass at ss_hot.
3. The amplifier's output load xcl went from 0.34 to 0.17 pF, which raises the
   low-pass to 52 kHz at ss_hot and 117 kHz at ff_hot on the schematic. The
   schematic then gave 6.19 us at ss_hot, and up to 7.08 us over mismatch
   samples drawn outside signoff at ss_hot. On the drawn amplifier (CI run of
   commit 6ec2c32) the row was missed again: 8.44, 11.68, 9.90 and 4.63 us at
   tt, ss_cold, ss_hot and ff_hot, up to 9.43 and 10.22 us over the mismatch
   samples at tt and ss_hot, and a wake of 295.5 us at ss_cold and ss_hot and
   of 275 us in three mismatch samples at ss_hot.
4. The cause on the drawn amplifier was found by rerunning single chain cases
   outside signoff on the extracted netlists of that run, with the internal
   nodes of the network saved (scratch decks, not committed). At ss_cold the
   gates of the two pseudo-resistor pairs still sat 90 to 100 mV above vref at
   release, against their working level about 0.3 V below it, and they came
   down at about 10 mV/us until about 30 us after release. Until then the
   element is off, so the output does not recentre in the first half-bit and
   the return edge lands only 5 to 10 mV past vmid. The gates come down as
   fast as the sink stacks conduct, and the stacks' common gate, nref, was
   still rising at release: on the drawn cell nref carries about 0.4 pF of
   wiring to the nine stacks, which its 10 nA diode charged in about 60 us.
   The schematic, without that wiring, settled in time. At ss_hot the gates
   settle before release, and the slow edge there comes from the low-pass.
   The fix has three parts, each tried alone on the same case first: the
   output load capacitor is removed (9.90 to 6.01 us at ss_hot, rising stream,
   aligned; no change at ss_cold, which still lost bit 1 at 10.85 us), the
   nref diode and its source are four times wider at the same density, 40 nA
   instead of 10 nA (ss_cold then 3.9 us and bit 1 kept), and the OTA bias
   goes from 50 to 75 nA (ss_hot 6.9 to 5.7 us). A nref diode of one wide
   finger instead of four narrow ones shifted its vgs and collapsed the swing
   at tt, and a source drawn with four 2 um fingers instead of sixteen of
   0.5 um lowered the high-pass corner to 0.73 kHz at tt, since the mirror
   ratio follows the finger width; both were taken back, and the source is
   drawn as four copies of the ipr diode. Shrinking the followers that load
   the pseudo-resistor's middle nodes made no difference (11.45 us at
   ss_cold) and was not kept.

   On commit d47525c the chain reads a worst delay of 5.56 us at ss_hot and
   5.65 us at ss_cold and wakes at 194.5 us at both (``signoff sim
   signoff/demod.toml chain --corner C --samples 0``). The loop bench reads
   phase margins of 89.8 to 93.3 degrees amplifying and 65.6 to 73.7 degrees
   settling, a high-pass corner of 1.33 to 2.77 kHz and a low-pass of 126 to
   193 kHz over the four corners, and startup_settle_power_up reads 48.6 us at
   ss_cold. The amplifier alone reads 28.2 uVrms of noise at ss_hot on its
   extracted layout (``signoff run signoff/bbamp.toml``). The OTA now draws
   about 0.5 uA more. The low-pass at every corner lies above the plan's 30
   to 110 kHz band, which no row holds and which adds no noise inside the
   1 to 50 kHz band of the noise row. The output still sits 30 to 60 mV below
   vmid on average over the payload (chain.dc_offset_mv), as it did before.
   The model bench later showed that this shift grows with the swing (43 mV
   at 2% and 6.9 mV at 0.6% ASK at tt), which points at a rectification in
   the amplifier rather than an offset. Its cause, the current-limited
   pseudo-resistor pumping charge through its floating nodes, was found and
   mended later (see Centre of the levels). The revision that mended it also
   cut the OTA back to about 0.75 uA and speeds the first return with a
   release boost of the pseudo-resistor bias instead, and reads a worst delay
   of 3.55 us at the corners and 4.56 us over the ss_hot samples (CI run of
   commit 247a44f).

Rows not met
------------

startup_settle_power_up on the drawn bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block extracted, the settling after a supply ramp misses the 50 us
limit at ss_cold and ss_hot, and the row stands in signoff/pending with its
best figures. On the schematic without wire loads it reads 49.1 us at ss_cold
(``signoff sim signoff/demod.toml startup --corner ss_cold --schematic`` at
commit 0086092). The startup bench reads ibd through a series source between
the bias block and the doubler (demod_sensed in benches/startup.sp), since
extraction renames the bias block's devices; at tt on the schematic this gave
the same 20.948 us of settle_enable as the device current it replaced.

1. First cut of the bias layout (commit 9061c3b): 53.2 us after enable and
   67.0 us after the ramp at tt (startup bench, extracted). The wiring listed
   under the layout of the bias block slowed the reference and vref.
2. Redrawn bias layout with short core, ladder and timer nets (commit
   0086092): 48.7, 57.0, 61.0 and 45.6 us at tt, ss_cold, ss_hot and ff_hot
   (``signoff sim signoff/demod.toml startup --corner C``, extracted), and
   settle_enable 37.2, 41.1, 46.0 and 34.3 us. In scratch copies of the
   ss_cold deck, with each signal's own settling time printed, vref and vmid
   settle last (57.0 us); the reference settles at 42.5 us and the doubler's
   gate bias at 51.3 us. Removing the bias block's extracted capacitors
   brings the row back to 49.0 us; removing only those on gl gives 53.3 us,
   only those on the ladder and vref 54.0 us, only those on the core 54.6 us.
   The ladder waits on its sink gate gl, which xsl's 10 nA charges onto about
   1.3 pF of sink gates and wiring, and until gl rises the ladder's nodes run
   up towards vdc and must then be pulled down by 10 nA sinks; vref's approach
   to its final value through the follower into the 4 pF filter follows.
3. Circuit changes tried in scratch copies of the extracted ss_cold deck,
   none kept. A pmos on the core's kick node feeding gl at start-up
   (0.15/10, 0.15/20 and 0.3/10 um) made the row 61.6, 65.9 and 67.2 us: its
   gate loads the kick node, which starts the core later, and the boost timer
   trips later with it. A gl master and source of twice the width (20 nA
   instead of 10 nA, same density) gave 55.2 us for 10 nA more of receive
   current. Both would also need the layout redrawn, and neither reaches
   50 us.

What is left: a start-up path for gl of its own that does not load the kick
node, and the gl and d2 tracks shortened (the sinks in a row of their own,
gl by a local hop), which the scratch runs above put at about 3.7 and 2.4 us.

Wake on streams that hold their level across release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rows wake_held_after_edge and wake_held_at_boundary read 290 and 245 us at
every corner in the CI run of commit 0f6c8e4, every block extracted, and the
rise stream is the one that loses bit 1 at each corner, while the fall stream
wakes at 190 and 145 us. The section on decoding shows that
the boundary case is out of reach for any receiver that starts at en, so the
attempts aim at the case after a mid-bit edge, where the edge comes during
settle. The receiver must then remember that edge through release. Each
attempt was run on scratch copies of the extracted chain deck of commit
c49f7b8, with ideal parts (an ngspice switch, a resistor, a behavioural gate
signal) where the text says so.

1. A weak fast-settle switch: the transmission gate replaced by an ideal
   30, 100 or 300 Mohm path closed by settle, so that an envelope edge kicks
   vamp by the full gain and the comparator's hysteresis keeps its direction.
   The power-up transient then drains through that path. At 30 Mohm vamp sat
   480 mV above vmid 10 us before release and swung back after release, so
   the rise stream still woke at 290 us at tt, and at 100 and 300 Mohm no bit
   decoded.
2. Two stages: the transmission gate closed for the first 30 us after en,
   then an ideal 10, 30 or 100 Mohm path until release, with the resets of
   the pseudo-resistor's middle and centre nodes moved to the first stage.
   The edge 5 us before release kicked vamp by 40 to 110 mV and dout followed,
   but at 10 and 30 Mohm the kick decayed before release and the release step
   took vamp 6 to 37 mV the other way. At 100 Mohm dout held through release,
   and then the end of the release boost, 55 us after release, pulled vamp
   15 mV low for 3 us inside bit 1's first window. The rise stream woke at
   290 us at tt in every case.
3. As the second at 100 Mohm with the release boost removed: 190 us in both
   polarities at tt, ss_cold, ss_hot and ff_hot. The chain's phases that were
   run with it (0, 0.5 and 99.5 us at tt, the rise stream at 99.5 us and the
   fall stream at 80 us at the other corners) woke as before, with the
   slowest dout edge at 5.29 us, but the centre of the levels read -22.3 mV at
   ss_cold (fall stream, phase 80 us) against the 20 mV of the centre row, and
   the boundary case still woke at 245 us at tt. No part of the kit gives a compact
   100 Mohm. The pseudo-resistor itself, fed 200 or 500 nA over the last 20 us
   of settle in place of that path, woke at 290 us: at 500 nA it held the kick
   (vamp 153 mV above vmid at release) but its gate bias recovered slowly once
   the boost ended, so it conducted strongly for about 1 us and took vamp back
   to 10 mV below vmid.

What is left: the case after a mid-bit edge needs a second settle stage with a
timer, a weak path that keeps its resistance through release, and a release
boost that ends without a step on vamp, all drawn. It would shorten the span
of lost bits from 60 to about 40 us of release positions. The boundary case
stays out of reach with release 50 us after en.
