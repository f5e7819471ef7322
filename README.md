# achtag-demod

achtag-demod is a tag-to-tag ASK receiver for battery-less condition-monitoring
tags, in IHP SG13G2. It decodes Manchester-coded 2% ASK at -28 dBm and 10 kbps
from a 915 MHz carrier on 1.25 uA at 1.2 V, wakes within two bits, and can be
tested in production through the tin pin without an RF source.

An NMOS voltage doubler with threshold-cancelling gate bias turns the carrier
into an envelope. A capacitive-feedback amplifier with a balanced
pseudo-resistor raises the ASK step about 40 times, and a continuous-time
comparator slices it into a bit stream. demod_ctrl, in SystemVerilog, sequences
enable and fast-settle on the tag's 100 kHz clock.

```
          off-chip             demod (analog macro)                               demod_ctrl
 50 ohm --[L-match]-- rf --> envdet --venv--> bbamp --vamp--> comparator --dout--> synchroniser
 source   Q = 30      1 pF      ^   Ro, Co      ^  Cg/Cf, pseudo-R  ^ vmid           settle timer --> en, settle, test_en
                                |               |                   |
               tin --> inject (test_en)         +----- bias (en) ---+--- currents, vref, doubler bias
```

## Results

RESULTS_TABLE

## Set-up

The machine needs ngspice 45 with XSPICE, Icarus Verilog 13, the IHP SG13G2
PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run
whose last line reads `SIGNOFF PASS` is signed off.

```
python3 -m pip install -r requirements.txt
make rtl
```

## Use

`make chain` runs the chain bench at typical: the carrier stage, then the
injection-driven chain with demod_ctrl in the loop. It prints the decoded bits
of each case, the wake time and the analog figures beside them
(`make chain CORNER=ss_cold` for another corner).

The test command, which CI runs through `.ci/run`, is:

```
make check
```

It builds the logic, runs the pytest tests of the measurement code and then
`signoff run signoff/demod.toml` whole.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | the blocks, one SPICE subcircuit each, and the top demod |
| benches/ | ngspice decks of the benches |
| rtl/ | demod_ctrl and its d_cosim wrapper |
| achtag/ | the chain bench driver, the Manchester decoder and the chain figures |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
