test pin to doubler output transfer

.include ip/demod.spice
.include benches/match.sp

* supplies and static controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsettle settle 0 {vdd}
vtest test_en 0 {vdd}

* tester source on tin
vtin tin_source 0 0.30
rtin tin_source tin 1k

* antenna at rest behind the l-match, pad, esd and package at rf
rant ant 0 50
xmatch ant rf offchip_match

xdut rf tin en settle test_en dout vdd 0 demod

.control
set num_threads=1
save tin xdut.venv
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
