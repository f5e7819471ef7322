.subckt envdet rf venv ibd en test_en vdd vss

* bias enable
xmi1 test_en_b test_en vss vss sg13_lv_nmos w=0.15u l=0.13u $ l=0.13u: this kit leaks least at minimum l (ff, 85 c)
xmi2 test_en_b test_en vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ l=0.5u: low leakage in receive
xmn1 off en stack vss sg13_lv_nmos w=0.15u l=0.13u $ l=0.13u: this kit leaks least at minimum l (ff, 85 c)
xmn2 stack test_en_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ l=0.13u: this kit leaks least at minimum l (ff, 85 c)
xmp1 off en vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ l=0.5u: low leakage in receive
xmp2 off test_en_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ l=0.5u: low leakage in receive

* ibd mirror, 10 na to each replica
xmpd1 ibd ibd vdd vdd sg13_lv_pmos w=1u l=4u $ l=4u: unit of the 2:1:1 mirror, output resistance
xmpd2 ibd ibd vdd vdd sg13_lv_pmos w=1u l=4u $ second unit of the 20 na diode
xmpc1 copy1 ibd vdd vdd sg13_lv_pmos w=1u l=4u $ one unit, 10 na to the m1 replica
xmpc2 copy2 ibd vdd vdd sg13_lv_pmos w=1u l=4u $ one unit, 10 na to the m2 replica
xms1 g1 off copy1 vdd sg13_lv_pmos w=0.3u l=0.5u $ cut switch, small: carries 10 na only
xms2 g2 off copy2 vdd sg13_lv_pmos w=0.3u l=0.5u $ cut switch, small: carries 10 na only

* start-up boost
* The kick node is cleared in power-down and then charged by a copy of ibd, so the boost
* into the hold caps ends a few us after ibd arrives and leaves no static current.
* Its clear is opened by test_en too, to avoid a standing 10 na in test mode.
xmb1 copy1 kick vdd vdd sg13_lv_pmos w=0.15u l=4u $ 1.1 to 1.7 ua of boost over the corners, charges the hold cap in under 1 us
xmb2 copy2 kick vdd vdd sg13_lv_pmos w=0.15u l=4u $ as xmb1
xmk kick ibd vdd vdd sg13_lv_pmos w=1u l=4u $ one mirror unit, 10 na
xck kick vss cap_cmim w=5u l=5u $ 38 ff: boost ends about 3 us after ibd is full
xmk1 kick off kstack vss sg13_lv_nmos w=0.15u l=0.13u $ l=0.13u: this kit leaks least at minimum l (ff, 85 c)
xmk2 kstack test_en_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xmk1

* gate bias replicas
xmr1 g1 g1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ w/l 1:167 to m1, so m1 is biased a little below threshold
xmr2 g2 g2 x vss sg13_lv_nmos w=0.15u l=0.13u $ w/l 1:167 to m2, floats on x with it
xcg1 g1 vss cap_cmim w=18u l=18u $ 0.49 pf: holds g1 against the rf on cgd of m1
xcb g2 x cap_cmim w=18u l=18u $ 0.49 pf: carries the rf of x onto g2, 10x the gate load

* gates to their anodes when off
xmc1 g1 off vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum size: least leakage into the gate node when open
xmc2 g2 off x vss sg13_lv_nmos w=0.15u l=0.13u $ minimum size: least leakage into the gate node when open

* doubler
xcc rf x cap_cmim w=30u l=30u $ 1.35 pf: about 10x the x node, little rf lost to it
xm1 x g1 vss vss sg13_lv_nmos w=25u l=0.13u ng=50 $ 50 fingers of 0.5u: best venv with the l-match, rin about 37 kohm
xm2 x g2 venv vss sg13_lv_nmos w=25u l=0.13u ng=50 $ same as m1

* load, ro of 400 kohm in two rhigh units
xro1 venv ro_mid vss rhigh w=1u l=141u b=0 $ unit shared with rinj so the 1/3 ratio tracks
xro2 ro_mid vss vss rhigh w=1u l=141u b=0 $ second unit
xco venv vss cap_cmim w=11u l=11u $ 0.18 pf: with the 2 pf of bbamp, tau near 0.9 us

.ends envdet
