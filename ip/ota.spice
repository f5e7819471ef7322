.subckt ota inp inn out ibias vdd vss

* reference and tail
xmref ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=4 $ 4 units of 18.75 na from the 75 na ibias, l=2u for matching
xmtail tail ibias vdd vdd sg13_lv_pmos w=56u l=2u ng=56 $ 56 units: 1.05 ua tail

* input pair
* Bulks sit on the tail so that no body effect eats the tail headroom at 1.08 V.
* Gate tunnelling of these devices flows into vg and shifts vout through the
* pseudo-resistor. At l=2u the channel and drain-overlap parts cancel best over corners.
xm1 f1 inp tail tail sg13_lv_pmos w=40u l=2u ng=8 $ 80 um2 for flicker, w/l=20 keeps 0.53 ua near weak inversion
xm2 f2 inn tail tail sg13_lv_pmos w=40u l=2u ng=8 $ 80 um2 for flicker, w/l=20 keeps 0.53 ua near weak inversion

* cascode branch sources
xm11 t1 ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=6 $ 6 units: 112 na, input to cascode ratio 4.7
xm12 t2 ibias vdd vdd sg13_lv_pmos w=6u l=2u ng=6 $ 6 units: 112 na, input to cascode ratio 4.7

* pmos cascodes
xm9 nl vb3 t1 vdd sg13_lv_pmos w=16u l=2u ng=4 $ weak inversion for swing, l=2u for output resistance
xm10 out vb3 t2 vdd sg13_lv_pmos w=16u l=2u ng=4 $ weak inversion for swing, l=2u for output resistance

* self-cascode folding mirror
* Both gates of each stack sit on nl, and the 23:1 ratio of w/l holds the fold nodes
* 4 to 6 UT above vss at every corner. A separately biased cascode cannot track the
* very low nmos threshold at ff_hot.
xm5 f1 nl vss vss sg13_lv_nmos w=8.5u l=16u ng=17 $ 17 units of 38 na, long for flicker and low gm
xm7 nl nl f1 vss sg13_lv_nmos w=48u l=4u ng=12 $ w/l 23x xm5 sets the fold node, l=4u for gain
xm6 f2 nl vss vss sg13_lv_nmos w=8.5u l=16u ng=17 $ 17 units of 38 na, long for flicker and low gm
xm8 out nl f2 vss sg13_lv_nmos w=48u l=4u ng=12 $ w/l 23x xm6 sets the fold node, l=4u for gain

* pmos cascode bias
* Taken from its own nmos diode, not from nl. With xmn3 on nl, the cascodes and the
* folding mirror held each other off (nl near 0, vb3 near vdd) at ss_cold.
xmp4 nb ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ one unit: 18.75 na
xmn4 nb nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1 $ current density of xm5, so vgs stays above 4 UT at ff_hot
xmn3 vb3 nb vss vss sg13_lv_nmos w=0.6u l=20u ng=2 $ two units of xmn4: 38 na
xmb3 vb3 vb3 vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ weak diode leaves about 0.14 v across xm11 and xm12
.ends ota
