.subckt bias en settle vref ibias_ota ibias_cmp ibd ipr vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ long pmos: low leakage with en high
xinvn enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum nmos leaks least here (ff, 85 c)

* supply header
xhead vdc enb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ wide: negligible drop at 0.15 ua

* core
* The reference current is vgs(xm1)/r. Vth and rhigh move the same way over the
* corners, so the current moves far less than either.
xp2 d2 d2 vdc vdd sg13_lv_pmos w=2.5u l=10u ng=5 $ five 5 na fingers, the unit of every pmos copy
xp1 d1 d2 vdc vdd sg13_lv_pmos w=2.5u l=10u ng=5 $ 1:1 with xp2
xm1 d1 g vss vss sg13_lv_nmos w=0.5u l=16u ng=1 $ w/l 1:32 puts vgs near 0.22 v at tt, where it tracks rhigh
xm2s d2 enb m2d vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ cuts the xm2 leakage path in power-down
xm2 m2d d1 g vss sg13_lv_nmos w=1u l=4u ng=1 $ follower, size not critical
* xc1 must stay well above the capacitance on g, or the loop has a real right-half-plane pole.
xc1 d1 vss cap_cmim w=20e-6 l=20e-6 $ 0.6 pf, three times the g node
xr1 g r1 vss rhigh w=0.5e-6 l=300e-6 b=0 $ 11 mohm in twelve pieces
xr2 r1 r2 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr3 r2 r3 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr4 r3 r4 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr5 r4 r5 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr6 r5 r6 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr7 r6 r7 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr8 r7 r8 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr9 r8 r9 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr10 r9 r10 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr11 r10 r11 vss rhigh w=0.5e-6 l=300e-6 b=0 $ as xr1
xr12 r11 vss vss rhigh w=0.5e-6 l=150e-6 b=0 $ half piece trims the core to 20 na

* start-up
* kick is cleared in power-down and charged by a copy of the core current, so the
* injection into d1 fades as the core comes up and leaves no static current.
xstart d1 kick vdc vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ long: 50 to 250 na of kick over the corners
xsense kick d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ one finger, 5 na
xckick kick vss cap_cmim w=4e-6 l=4e-6 $ 24 ff: kick lasts a few us after the core starts
xrkick1 kick enb rk vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum size, stacked: least leakage against xsense
xrkick2 rk enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xrkick1

* power-down clamps
xoff3 d2 en vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ holds the pmos copies off, so en rising causes no burst
xoff1 d1 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum size: least gate and channel leakage
xoff2 g enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xoff1

* vref ladder
* Five stages each add vsg(p) - vgs(n). The process shifts of the two cancel and the
* stage sizes balance the temperature drift. The pmos wells sit on their sources.
xsl gl d2 vdc vdd sg13_lv_pmos w=1u l=10u ng=2 $ two fingers, 10 na
xnl gl gl vss vss sg13_lv_nmos w=1u l=16u ng=2 $ sink master, long for ratio accuracy at 85 c
xoff4 gl enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xoff1
xsa a1 d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ one finger, 5 na
xda a1 vss vss a1 sg13_lv_pmos w=2u l=8u ng=1 $ sizes set the stage step and its drift
xfa vdc a1 b1 vss sg13_lv_nmos w=0.6u l=6u ng=1 $ as xda
xka b1 gl vss vss sg13_lv_nmos w=1u l=16u ng=2 $ 10 na, matched to xnl
xsb a2 d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ as xsa
xdb a2 b1 b1 a2 sg13_lv_pmos w=2u l=8u ng=1 $ as xda
xfb vdc a2 b2 vss sg13_lv_nmos w=0.6u l=6u ng=1 $ as xfa
xkb b2 gl vss vss sg13_lv_nmos w=1u l=16u ng=2 $ as xka
xsc a3 d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ as xsa
xdc a3 b2 b2 a3 sg13_lv_pmos w=2u l=8u ng=1 $ as xda
xfc vdc a3 b3 vss sg13_lv_nmos w=0.6u l=6u ng=1 $ as xfa
xkc b3 gl vss vss sg13_lv_nmos w=1u l=16u ng=2 $ as xka
xsd a4 d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ as xsa
xdd a4 b3 b3 a4 sg13_lv_pmos w=2u l=8u ng=1 $ as xda
xfd vdc a4 b4 vss sg13_lv_nmos w=0.6u l=6u ng=1 $ as xfa
xkd b4 gl vss vss sg13_lv_nmos w=1u l=16u ng=2 $ as xka
xse a5 d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ as xsa
xde a5 b4 b4 a5 sg13_lv_pmos w=2u l=8u ng=1 $ as xda
xfe vdc a5 vref vss sg13_lv_nmos w=4u l=8u ng=8 $ output follower, 40 na for about 0.8 mohm
xke vref gl vss vss sg13_lv_nmos w=4u l=16u ng=8 $ 40 na, eight units of xnl

* output mirrors
xsm gm d2 vdc vdd sg13_lv_pmos w=1u l=10u ng=2 $ two fingers, 10 na
xmo gm gm vss vss sg13_lv_nmos w=1u l=8u ng=2 $ master of two 5 na units
xoff5 gm enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xoff1
xota1 ibias_ota en s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum size stacked switch: least leakage into the pin
xota2 s1 gm vss vss sg13_lv_nmos w=4u l=8u ng=8 $ eight units, 40 na: an ota of about 0.75 ua keeps the receiver within 1.25 ua
xcmp1 ibias_cmp en s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1
xcmp2 s2 gm vss vss sg13_lv_nmos w=2.5u l=8u ng=5 $ five units, 25 na
xbd1 ibd en s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1
xbd2 s3 gm vss vss sg13_lv_nmos w=2u l=8u ng=4 $ four units, 20 na
xpr1 ipr en s4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1
xpr2 s4 gm vss vss sg13_lv_nmos w=1.3u l=8u ng=2 $ 13 na: wider fingers than the unit, for a high-pass corner under 3 kHz at ff_hot

* ota start-up boost
* At power-up the amplifier output slews 0.5 V onto Cg, and that current lifts venv
* and x. About twice the ota bias until the timer trips ends the slew sooner at
* ss_cold. The timer is cleared in power-down and charged from d2, so the boost
* leaves no static current. The timer device is small, because a 5 na unit
* on d2 dipped ibd by 0.4% when the timer reached vdc.
xbtsense btimer d2 vdc vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ small gate on d2
xcbtimer btimer vss cap_cmim w=7.75e-6 l=7.75e-6 $ 90 ff: trips at 47 us at ss_cold, just after the slew ends
xbtclr1 btimer enb bt vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xrkick1
xbtclr2 bt enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xrkick1
xboninvp bon btimer vdc vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ long: little crowbar current as btimer passes
xboninvn bon btimer vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long: little crowbar current as btimer passes
xbsw ibias_ota bon bsw vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1
xben bsw en bs vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1: bon is not held low in power-down
xboost bs gm vss vss sg13_lv_nmos w=10u l=4u ng=20 $ forty units of xmo at half length, at least the ota bias again

* release boost
* settle clears the timer, so the pseudo-resistor bias runs at 2.5 times its
* current from en until the timer trips after release. The output then recentres
* faster over the first half-bits, which speeds the first return to the level held
* at release, and no static current is left. The boost ends with the levels'
* centre displaced by the last half-bit, so a longer one leaves more offset in the
* payload, and five times the current lost the first return at ss_cold.
xrtsense1 rt d2 vdc vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ two units in series: about 2.5 na that tracks the core
xrtsense2 rtimer d2 rt vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ as xrtsense1
xcrtimer rtimer vss cap_cmim w=12e-6 l=12e-6 $ 0.22 pf: trips 53 to 61 us after release over the corners
xrtclr rtimer settle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: clears in under a microsecond
xrbinvp rbon rtimer vdc vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ as xboninvp
xrbinvn rbon rtimer vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ as xboninvn

* boost units on ipr
xrsw ipr rbon rs1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xota1
xren rs1 en rs2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xben
xrboost rs2 gm vss vss sg13_lv_nmos w=2u l=8u ng=4 $ four units, 20 na on the 13 na of ipr

.ends bias
