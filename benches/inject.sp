test pin to doubler output transfer

.include ip/demod.spice

* supplies and static controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 {vdd}
vtest test_en 0 {vdd}

* tester source on tin
vtin tin_source 0 0.30
rtin tin_source tin 1k

* antenna port at rest, pad, esd and package at rf
* Cc blocks DC between rf and the doubler, and below a few megahertz the l-match is a
* 56 ohm path to ground, so a 50 ohm resistor stands in for it. With the l-match in,
* the transient operating point stopped at ss_cold (timestep too small at the antenna).
rsource rf 0 50
cpad rf 0 1p

xdut rf tin en settle test_en dout vdd 0 demod

.control
set num_threads=1
save tin xdut.venv

* Both operating points come from a transient: the sources ramped over 20 us from
* zero, then 400 us at steps of at most 0.5 us. Newton, gmin and source stepping all
* failed at ss_cold once the OTA ran at 75 nA of bias, and the fallback landed in a
* state that read -7.65 dB.
optran 0 0 0 0.5u 400u 20u
op
let tin_low = v(tin)
let venv_low = v(xdut.venv)
set tin_low = "$&tin_low"
set venv_low = "$&venv_low"

alter vtin dc = 0.33
op
let tdb = 20*log10((v(xdut.venv) - $venv_low)/(v(tin) - $tin_low))
echo "transfer_db = $&tdb"
.endc

.end
