.subckt inject tin venv test_en vdd vss

* rinj, four units of the ro resistor
xr1 tin r1 vss rhigh w=1u l=141u b=0 $ same unit as ro, rinj = 2 ro
xr2 r1 r2 vss rhigh w=1u l=141u b=0 $ same unit as ro
xr3 r2 r3 vss rhigh w=1u l=141u b=0 $ same unit as ro
xr4 r3 tap vss rhigh w=1u l=141u b=0 $ same unit as ro

xsw tap test_en venv vss sg13_lv_nmos w=2u l=0.5u $ ron about 2 kohm, under 1% of rinj; l=0.5u cuts leakage into venv

.ends inject
