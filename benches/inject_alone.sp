test path alone: transfer from tin into the two ro units of the doubler's load

vsupply vdd 0 {vdd}
vtest test_en 0 {vdd}
vtin tin 0 0.30

xdut tin venv test_en vdd 0 inject

* ro as the doubler draws it, two units of the same geometry
xro1 venv ro_mid 0 rhigh w=1u l=141u b=0
xro2 ro_mid 0 0 rhigh w=1u l=141u b=0

.control
set num_threads=1
op
let tin_low = v(tin)
let venv_low = v(venv)
set tin_low = "$&tin_low"
set venv_low = "$&venv_low"

alter vtin dc = 0.33
op
let tdb = 20*log10((v(venv) - $venv_low)/(v(tin) - $tin_low))
echo "transfer_db = $&tdb"
.endc

.end
