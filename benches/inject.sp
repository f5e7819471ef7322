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

* antenna at rest behind the l-match, pad, esd and package at rf
vant antenna 0 0
rant antenna ant 50
cmatch ant 0 8.7p
lmatch ant lm 30.4n
rloss lm rf 5.83
cpad rf 0 1p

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
