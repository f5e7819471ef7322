# achtag-demod

achtag-demod is a tag-to-tag ASK receiver for battery-less condition-monitoring
tags, in IHP SG13G2. It is designed to decode Manchester-coded 2% ASK at
-28 dBm and 10 kbps from a 915 MHz carrier within a 2.5 uA budget at 1.2 V, to
wake within two bits, and to be tested in production through the tin pin
without an RF source. All five analog blocks are drawn from the kit's PCells,
and every transistor bench simulates the receiver from their extracted
layouts. The sign-off chain feeds the envelope of a -28 dBm carrier through
tin at every corner, and a longer run outside CI feeds the carrier itself.

An NMOS voltage doubler with threshold-cancelling gate bias turns the carrier
into an envelope. A capacitive-feedback amplifier with a balanced
pseudo-resistor raises the ASK step about 40 times, and a continuous-time
comparator slices it into a bit stream. demod_ctrl, in SystemVerilog, sequences
enable and fast-settle on the tag's 100 kHz clock, and in test mode counts
dout's edges. An event-free Verilog-A model of the receiver takes its
parameters from the block benches. doc/datasheet.rst is the reference manual.

```
          off-chip             demod (analog macro)                               demod_ctrl
 50 ohm --[L-match]-- rf --> envdet --venv--> bbamp --vamp--> comparator --dout--> synchroniser, edge counter --> done, pass
 source   Q = 30      1 pF      ^   Ro, Co      ^  Cg/Cf, pseudo-R  ^ vmid           settle timer --> en, settle, test_en
                                |               |                   |
               tin --> inject (test_en)         +----- bias (en) ---+--- currents, vref, doubler bias
```

## Production test

The tester drives tin with a 5 kHz square wave of 15 mV peak to peak about
0.21 V, through 1 kohm or less, and raises test_req. demod_ctrl closes the
injection switch, turns the doubler's bias off, resettles the amplifier for
50 us and then counts dout's edges for 1 ms. done rises at the end of the
window, and pass with it when 8 to 12 edges were counted (the stimulus gives
10). No stimulus, or a stimulus at half or twice the rate, gives no pass.

## Results

The tables are spec/table.md of the sign-off runs of `.ci/run` on a clean
clone of commit 92347ba (2026-12-26), which ended `SIGNOFF PASS` on the five
block configurations and `SIGNOFF OPEN` on signoff/demod.toml in 29.96
minutes of wall time and 209.2 CPU minutes on 8 cores, with the machine
otherwise idle. The run of commit b32e4d4, before the layout changes of
92347ba (the space beside wide metal5 and the taps of long nmos), read ten
rows of the receiver within 0.1 mV, 0.02 deg, 0.01 dB, 0.001 us or 0.001 nA
of these, and every other row the same. OPEN means that every item that failed stands in
signoff/pending: here the settling after a supply ramp at ss_cold and ss_hot,
the centre of the levels on one mismatch sample at tt, and the wake on the
two streams whose envelope holds its level across release. This is not a
sign-off; only `SIGNOFF PASS` is. In every transistor run each of the five
analog blocks is its extracted layout (Magic, capacitance only, fingers
merged), and the kit's buffers that drive en, settle and test_en come from the
kit's own layout, so the rows read "met" without "on the schematic". The two
model rows come from the Verilog-A model, whose parameters the model bench
takes from transistor benches in the same run, and the logic bench runs
demod_ctrl around that model. The model's SNR takes the noise that reaches the
comparator's decision, from 10 Hz to 442 kHz at tt, and not the 1 to 50 kHz of
the noise row. The reset row is an Icarus run and the slack and violation rows
come from the OpenROAD flow. "Worst" is the worst corner or sample. The
stretch row on the wake is missed and gates nothing. The rows after the
flow's hold slacks are the project's own: the mismatch samples at ss_hot, the
comparator's hysteresis, the high-pass corner, the settling to 0.2%, the wake
on two streams whose envelope holds its level across release, the wake over
the samples at tt, the steady receive current against the specification's
budget of 1.25 uA at tt and 2.5 uA at every corner, the centre of vamp's two
levels within 20 mV of vmid at 2% ASK, a 20% ASK case in both polarities and
the delay from envelope edge to dout edge.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Injection-driven chain: errors in the four Manchester payload bits | at least 0, at most 0 | 0 | bits | tt | 0 | 0 | met |
| Injection-driven chain at typical with mismatch: errors in the four payload bits | at least 0, at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met |
| First correct bit decided after enable | at most 200 | 194.5 | us | tt | 194.5 | 194.5 | met |
| First correct bit decided after enable (stretch) | at most 100 | 194.5 | us | tt | 194.5 | 194.5 | missed (stretch) |
| Receive current from vdd | at most 2.5 | 1.1846 | uA | tt | 1.1846 | 1.1846 | met |
| Power-down current from vdd | at most 100 | 37.819 | nA | ff_hot | 37.819 | 37.819 | met |
| Baseband amplifier input-referred noise, 1 to 50 kHz, estimate from .noise | at most 60 | 35.201 | uVrms | ss_hot | 35.201 | 35.201 | met |
| Phase margin of the amplifier loop, amplifying | at least 45 | 82.94 | deg | tt | 82.94 | 91.033 | met |
| Phase margin of the amplifier loop, fast-settle switch closed | at least 45 | 64.205 | deg | ss_cold | 64.205 | 70.308 | met |
| Bias reference within 10% of its final current after enable | at most 50 | 16.108 | us | ss_hot | 12.903 | 16.108 | met |
| Bias reference within 10% of its final current after the supply ramp | at most 50 | 25.568 | us | ss_hot | 22.117 | 25.568 | met |
| Transfer from test pin to doubler output, nominal 1/3 (-9.54 dB) | at least -10.54, at most -8.54 | -9.6262 | dB | ff_hot | -9.6262 | -9.5479 | met |
| Model against transistors: amplifier output amplitude for 2% ASK | at least -1.5, at most 1.5 | -0.369 | dB | tt | -0.369 | -0.369 | met |
| Model: SNR at the detector for 0.6% ASK (stretch) | at least 11 | 21.009 | dB | tt | 21.009 | 21.009 | met (stretch) |
| Self-checking logic bench around the model | at least 0, at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at least 0, at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routed self-test logic: router and antenna violations | at least 0, at most 0 | 0 | violations | tt | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | at least 0 | 7997.1 | ns | tt | 7997.1 | 7997.1 | met |
| Setup slack, fast corner, 5% derate | at least 0 | 7998.7 | ns | tt | 7998.7 | 7998.7 | met |
| Hold slack, slow corner, 5% derate | at least 0 | 0.5223 | ns | tt | 0.5223 | 0.5223 | met |
| Hold slack, fast corner, 5% derate | at least 0 | 0.1882 | ns | tt | 0.1882 | 0.1882 | met |
| First correct bit decided after enable, with mismatch of the amplifier and comparator, slow, 85 C | at most 200 | 194.5 | us | ss_hot sample 1 | 194.5 | 194.5 | met |
| Centre of vamp's two levels against vmid at 2% ASK, with mismatch, slow, 85 C | at least -20, at most 20 | -18.71 | mV | ss_hot sample 6 | -18.71 | 5.344 | met |
| Worst delay from an envelope edge after release to the dout edge, with mismatch, slow, 85 C | at most 8 | 4.461 | us | ss_hot sample 6 | 3.111 | 4.461 | met |
| Comparator hysteresis, the plan's 10 mV within a half either way | at least 5, at most 15 | 7.4718 | mV | ff_hot | 7.4718 | 9.9962 | met |
| Amplifier high-pass corner, so that the output recentres after release | at least 0.8, at most 3 | 2.7995 | kHz | ff_hot | 1.6251 | 2.7995 | met |
| Bias, vref, vmid and the doubler bias within 0.2% of final after enable, test_en low | at most 50 | 46.003 | us | ss_hot | 34.342 | 46.003 | met |
| Bias, vref, vmid and the doubler bias within 0.2% of final after the supply ramp, test_en low | at most 50 | 61.043 | us | ss_hot | 45.642 | 61.043 | missed |
| First correct bit decided after enable, release 5 us after a mid-bit edge and the next bit different, both polarities | at most 200 | 290 | us | tt | 290 | 290 | missed |
| First correct bit decided after enable, release at a boundary between two different bits, both polarities | at most 200 | 245 | us | tt | 245 | 245 | missed |
| First correct bit decided after enable, with mismatch of the amplifier and comparator | at most 200 | 194.5 | us | tt sample 1 | 194.5 | 194.5 | met |
| Steady receive current from vdd against the specification's current budget | at most 1.25 | 1.1846 | uA | tt | 1.1846 | 1.1846 | met |
| Steady receive current from vdd at every corner | at most 2.5 | 1.5282 | uA | ff_hot | 0.98393 | 1.5282 | met |
| Centre of vamp's two levels against vmid at 2% ASK | at least -20, at most 20 | -18.36 | mV | ss_cold | -18.36 | -0.6376 | met |
| Centre of vamp's two levels against vmid at 2% ASK, with mismatch | at least -20, at most 20 | -20.46 | mV | tt sample 6 | -20.46 | 5.271 | missed |
| Injection-driven chain at 20% ASK, both polarities: errors in the four payload bits | at least 0, at most 0 | 0 | bits | tt | 0 | 0 | met |
| Worst delay from an envelope edge after release to the dout edge | at most 8 | 3.912 | us | ss_hot | 2.12 | 3.912 | met |
| Worst delay from an envelope edge after release to the dout edge, with mismatch | at most 8 | 3.328 | us | tt sample 6 | 2.273 | 3.328 | met |

Each drawn block alone (signoff/bbamp.toml, envdet.toml, inject.toml,
comparator.toml and bias.toml, each SIGNOFF PASS in the same run: DRC with zero
errors, LVS matched, extraction with capacitance, its planted layout fault
caught by LVS, and its row on the extracted block):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred noise of the drawn amplifier, 1 to 50 kHz, estimate from .noise | at most 60 | 35.67 | uVrms | ss_hot | 35.67 | 35.67 | met |
| Gate bias of m2 against that of m1, each set by its own replica, with no carrier | at least -5, at most 5 | 0.1472 | mV | ff_hot | 0.032911 | 0.1472 | met |
| Transfer of the drawn test path into two units of the doubler's load, nominal 1/3 (-9.54 dB) | at least -10.54, at most -8.54 | -9.5769 | dB | ff_hot | -9.5769 | -9.5478 | met |
| Hysteresis of the drawn comparator from an ideal 25 nA bias, the plan's 10 mV within a half either way | at least 5, at most 15 | 9.0878 | mV | ff_hot | 9.0878 | 10.112 | met |
| Output currents of the drawn bias block within 10% of their final values after enable | at most 50 | 33.383 | us | ss_cold | 14.675 | 33.383 | met |

The three planted faults of the receiver were caught in the same run: three
rhigh units in the injection resistor (inject_ratio), the comparator's
cross-coupled loads drawn at twice their width (comparator_hysteresis, a
figure that the model takes from its bench), and pass left out of the
counter's reset (logic_reset). Since inject and the comparator are drawn,
their two faults change the schematic and the layout script alike and rebuild
the block's extracted netlist, since a schematic changed alone no longer
matches the layout that the benches simulate.

signoff/pending, which `make check` prints at its end, lists the wake on
the streams whose envelope holds across release the level of a changed bit
(290 and 245 us at every corner, one bit late, and out of reach for the
boundary case whatever the circuit, as the design notes show), the
start-up after a supply ramp, which on the extracted receiver settles in 57.0
and 61.0 us at ss_cold and ss_hot against the 50 us limit (three attempts in
the design notes), the centre of the levels at -20.46 mV on mismatch sample 6
at tt against the 20 mV limit (not yet traced or mended), the full-carrier
chain, which stops at the logic's first clock edge on the extracted
receiver, the
crossings where rows of the project's own miss, two mismatch draws at ss_cold
outside the sign-off's samples whose levels centre more than 20 mV below vmid,
the carrier stage's holds, which read the step 7.3% high on the slowest
mismatch sample and 3.2% low at tt since the OTA's cut (see the design notes),
and two of the kit's layout rules that signoff's drc passed when broken, for
which `make rules` stands in.

![Drawn amplifier](doc/bbamp_layout.png)

The picture shows the OTA (left) and bbamp_network (right) as drawn by
layout/bbamp.py, made by `make layout-plot`. The wiring between the two cells
is not drawn; the parent bbamp joins them in the netlist. The same target
draws the other four blocks:

![Doubler](doc/envdet_layout.png)
![Test path](doc/inject_layout.png)
![Comparator](doc/comparator_layout.png)
![Bias](doc/bias_layout.png)

envdet (143 x 45.5 um) with Ro's two rhigh strips along its south edge, inject
(143 x 16 um) whose four Rinj strips continue that array across the abutment,
the comparator (96 x 41 um) and the bias block (331 x 150 um) with its core
resistor array along the bottom.

![Chain at typical](doc/chain_tt.png)

The plot shows the tt chain case with the rising preamble and a mid-bit edge
0.5 us before release, from the CI run of commit 92347ba above, with every
block extracted (made by `python3 -m achtag.plot` from that run's trace, as
`make plots` does after `make chain`).


## Set-up

The machine needs ngspice 45 with XSPICE, Icarus Verilog 13, KLayout with the
kit's PCells, Magic and Netgen, OpenVAF, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last
line reads `SIGNOFF PASS` is signed off.

```
python3 -m pip install -r requirements.txt
make all
```

`make all` builds the logic for d_cosim, draws the five analog blocks
(build/layout/*.gds, from layout/bbamp.py, envdet.py, inject.py,
comparator.py and bias.py, which share layout/kit.py), writes the netlists that
the benches simulate for them (build/pex/*.spice: Magic's extraction with
capacitance, as `signoff extract` writes it, with the fingers of each device
merged back into one instance by layout/fingers.py) and compiles the receiver
model (build/model/demod_model.osdi).

## Use

`make chain` runs the chain bench at typical: the carrier stage, then the
injection-driven chain with demod_ctrl in the loop. It prints the decoded bits
of each case, the wake time and the analog figures beside them
(`make chain CORNER=ss_cold` for another corner). `make reset` runs the
Icarus reset test of demod_ctrl, and `make flow` takes demod_ctrl through the
OpenROAD flow into build/flow and prints its violations and slacks.
`signoff sim signoff/demod.toml model --corner tt` fits the receiver model to
the block benches and compares it with the transistors, and `signoff sim
signoff/demod.toml logic --corner tt` runs the logic bench around the model.

The test command, which CI runs through `.ci/run`, is:

```
make check
```

It builds everything, runs the pytest tests of the measurement code, then
`make rules` and then `signoff run` whole on signoff/bbamp.toml (DRC, LVS, extraction and the noise
row of the drawn amplifier), on signoff/envdet.toml, inject.toml,
comparator.toml and bias.toml (DRC, LVS, extraction, a planted layout fault
and one row on the block alone at tt and two extremes each) and on
signoff/demod.toml (every row of the receiver at every corner, on the
extracted blocks).

`make rules` (layout/rules.py) measures two of the kit's layout rules as the
kit's rule text states them on the six drawn cells: the space of 0.6 um beside
metal wider than 10 um over a run of more than 10 um, slots inside one shape
included (M1.f to M5.f), and the reach of 20 um from any part of N+ active
outside nwell to a substrate tie (LU.b). It prints each marker's centre and
fails on any. signoff's drc, which runs the kit's KLayout deck, passed cells
that broke both (the bbamp_network and envdet of commit 493abf1), so this own
check stands in for those two rules (signoff/pending, tool-drc-wide-space-reach).

Runs too long for CI are make targets, and their results are recorded in
doc/design_notes.rst:

| target | what it runs | CPU time |
|---|---|---|
| `make carrier` | the chain's carrier stage with 10 us at each ASK level, and the unbiased doubler, at every corner | 103 CPU min for the four corners on the extracted receiver (commit c865cea) |
| `make carrier-reference` | the chain's carrier stage at a 10 ps step, the reference for its 40 ps, at every corner | about 20 CPU min a corner |
| `make chain-carrier` | the whole receiver fed from the 50 ohm source at -28 dBm through the L-match, test_en low, both release polarities side by side; `CARRIER_BITS` sets the stream length | about 6.6 CPU hours for bit 0 in both polarities, estimated from the runs on the schematic; on the extracted receiver it stops at 10 us (see the design notes and signoff/pending) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | 12.2 CPU min on the extracted receiver (commit c8aa934) (the carrier stage of each crossing, when asked for with `signoff sim crossings/crossings.toml carrier --corner C`, about 6 CPU min each, estimated from the chain's stage) |
| `make centre` | the centre of vamp's levels on the amplifier alone, square and sine of four amplitudes, at every corner | a few CPU min |
| `make ber` | the model bench at tt, then the model's bit error rate against ASK index and available power (build/ber) | about 27 CPU min |
| `make plots` | doc/chain_tt.png from the trace of `make chain`, and doc/amp_curves.png from the amplifier's response and noise at tt | under 1 min after `make chain` |
| `make layout-plot` | doc/NAME_layout.png of the five drawn blocks | seconds |

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | the blocks, one SPICE subcircuit each, the amplifier parent bbamp and the top demod |
| layout/ | one klayout.db script for each drawn block, their shared kit module, the picture script, the finger merge and the check of two layout rules |
| benches/ | ngspice decks of the benches |
| rtl/ | demod_ctrl and its d_cosim wrapper |
| tb/ | the Icarus reset test of demod_ctrl |
| flow/ | the OpenROAD flow configuration, constraints and timing scripts of demod_ctrl |
| model/ | the Verilog-A model of the receiver and the subcircuit that joins its modules |
| achtag/ | the command benches (chain, model, logic, flow), the Manchester decoder, the chain figures, the model fit and the bit error rate record |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/, crossings/ | configurations of the runs outside CI |
| doc/ | the datasheet, design notes, design review table and plots |
