.subckt comparator inp inn en ibias dout vdd vss

* bias
xbias ibias ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ terminates the 25 na from the bias block
xcopy nb ibias vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ half of xbias, 12.5 na
xnb nb nb vss vss sg13_lv_nmos w=1u l=8u ng=1 $ nmos master for the tail and the second stage
xtail ts nb vss vss sg13_lv_nmos w=8u l=8u ng=8 $ eight units of xnb, 100 na: halves the latch delay on the slow return edge after release
xtails tail en ts vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum size: least leakage in power-down

* input pair
* An nmos pair keeps the tail above 0.2 v at 0.45 v common mode and 1.08 v supply.
xin1 x1 inp tail vss sg13_lv_nmos w=6u l=4u ng=1 $ 24 um2: 0.8 mv vth sigma per device
xin2 x2 inn tail vss sg13_lv_nmos w=6u l=4u ng=1 $ as xin1

* hysteresis load
* Cross-coupled pmos 1.3 times the diodes give about 10 mv of hysteresis. Pmos loads
* keep their vsg above 0.25 v at ff, 85 c, where nmos loads lose the latch.
* The off side of the latch sits near vdd and must swing about 0.35 v before it
* flips, so the gate area on x1 and x2 sets the delay on a slow input.
xld1 x1 x1 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ 4 um2: 1.1 mv vth sigma, half the gate load of l=8u
xld2 x2 x2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ as xld1
xlx1 x1 x2 vdd vdd sg13_lv_pmos w=1.3u l=4u ng=1 $ ratio 1.3 to xld1 sets the hysteresis
xlx2 x2 x1 vdd vdd sg13_lv_pmos w=1.3u l=4u ng=1 $ as xlx1

* second stage
xgain y x2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ twice xld2, overpowers xsrc well before the latch flips
xdummy vdd x1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ matches the load of xgain on x1
xsrcs y en ys vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as xtails
xsrc ys nb vss vss sg13_lv_nmos w=4u l=8u ng=4 $ 50 na for the rising dout edge, only while dout is low; 190 na in all

* output
xoutp dout y vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 $ y sits at a rail, so no crowbar current
xoutn dout y vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum size leaks least with y low

* power-down
xoff1 ibias en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ turns every pmos copy off
xoff2 y en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 $ y high holds dout low

.ends comparator
