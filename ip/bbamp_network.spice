.subckt bbamp_network vin vg vout vref vfilter vmid settle ipr vdd vss

* input capacitors
* Top plates on vg, so the bottom plates' substrate capacitance lands on vin.
xcg1 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg2 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg3 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg4 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg5 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg6 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg7 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg8 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg9 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg10 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg11 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg12 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg13 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg14 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg15 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg16 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg17 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg18 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg19 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg20 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg21 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg22 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg23 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg24 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg25 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg26 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg27 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg28 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg29 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg30 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg31 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg32 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg33 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg34 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg35 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg36 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg37 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg38 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg39 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcg40 vg vin cap_cmim w=5.8u l=5.8u $ unit, about 50 ff

* feedback capacitor
xcf vg vout cap_cmim w=5.8u l=5.8u $ unit, gain 40
* No output load capacitor: the OTA's own output node, the comparator input and the
* wiring set the low-pass, which keeps the first return edge after release within 8 us.

* pseudo-resistor bias
* The nref diode carries sixteen times the sink unit current at the sink current density.
* nref drives the gates of all nine sink stacks and their wiring, about 0.4 pF on the
* drawn cell: fed with 10 na it was still rising at release at ss_cold, and the element's
* gates came down from their power-up level too late to recentre the first half-bit.
xmpr ipr ipr vdd vdd sg13_lv_pmos w=2u l=5u ng=4 $ 4 units of 3.25 na from the 13 na of ipr, l=5u: small gate load on ipr
xmpn nref ipr vdd vdd sg13_lv_pmos w=8u l=5u ng=16 $ 16 units: 52 na, 2.5 times that during the release boost; drawn as four copies of xmpr
xmnn nref nref vss vss sg13_lv_nmos w=0.6u l=20u ng=4 $ 4 fingers of 0.15u at the density of the sink stacks; a wider finger shifts vgs

* balanced pseudo-resistor, two pairs
* Each pair has its wells and sources on the middle node and its gates one replica
* vsg below it, so the element conducts alike in both directions.
xpa1 vg gate1 middle1 middle1 sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate area limits tunnelling
xpb1 centre gate1 middle1 middle1 sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate area limits tunnelling
xbias1 middle1 gate1 ipr nref vdd vss pseudo_bias
xpa2 centre gate2 middle2 middle2 sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate area limits tunnelling
xpb2 vout gate2 middle2 middle2 sg13_lv_pmos w=0.15u l=1u ng=1 $ small gate area limits tunnelling
xbias2 middle2 gate2 ipr nref vdd vss pseudo_bias

* centre divider
* The two caps split vout's swing equally over the two pairs, so that neither pair runs
* as far into its current limit. They must stay equal, with centre's own wiring small
* beside them. Both top plates are on centre, so the bottom plates' substrate and wiring
* capacitance falls on vout and vss and the plates shield centre from the wiring below.
xcd1 centre vout cap_cmim w=5.8u l=5.8u $ unit, about 50 ff
xcd2 centre vss cap_cmim w=5.8u l=5.8u $ unit, about 50 ff

* settle inverter
xinvp settleb settle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, drives two gates
xinvn settleb settle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, drives two gates

* fast-settle switch
* The pmos well sits on vout, so its vg junction is unbiased and does not leak into vg at 85 C.
xswn vg settle vout vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ short: low on-resistance for little charge
xswp vg settleb vout vout sg13_lv_pmos w=0.5u l=0.13u ng=1 $ short: low on-resistance for little charge

* middle nodes, also reset
* Each middle node carries two wells and a follower gate. Left floating during settle,
* it sat 200 mV low at ss_hot and its charge moved vout after release.
xm1hn middle1 settle vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: small node, little charge
xm1hp middle1 settleb vout vout sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, well on vout as xswp
xm2hn middle2 settle vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: small node, little charge
xm2hp middle2 settleb vout vout sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, well on vout as xswp

* centre of the pseudo-resistor, also reset
* Left floating during settle, the centre sat up to 180 mV off and its charge
* moved vout by 50 mV after release at ss_hot.
xcsn centre settle vout vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: small node, little charge
xcsp centre settleb vout vout sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, well on vout as xswp

* reference filter and bypass
xfilter vfilter gate3 vref vref sg13_lv_pmos w=0.15u l=2u ng=1 $ l=2u: under 1 gohm, so gate leakage shifts it by under 6 mv
xbias3 vref gate3 ipr nref vdd vss pseudo_bias
xcr1 vfilter vss cap_cmim w=36.5u l=36.5u $ 2 pf, two make the 4 pf filter
xcr2 vfilter vss cap_cmim w=36.5u l=36.5u $ 2 pf, two make the 4 pf filter
xbyn vref settle vfilter vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the fast-settle switch
xbyp vref settleb vfilter vref sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as the fast-settle switch, well on vref

* comparator reference
* The comparator input pair couples vout into its inn by 6 to 30 fF. On the filtered
* node that coupling came back through the OTA with a gain of 41, raised the gain by
* up to 2 dB near the trip point and peaked the loop at ss_hot, so the comparator
* takes vref through a short link instead.
xlink vref vmid vss rhigh w=0.5e-6 l=10e-6 b=0 $ short link, about 30 kohm

* operating-point hints
* Starting values only. Without them Newton misses the running state of the gigaohm
* nodes at tt. The middle, gate and nref nodes carry none, because those values are
* wrong in power-down, where the operating point at ss_cold is already fragile.
.nodeset v(vg)=0.5 v(vout)=0.5 v(vfilter)=0.5 v(vref)=0.5

.ends bbamp_network

* Holds gate one replica vsg below node without drawing current from node. The
* nmos follower and its matched copy carry equal currents, so copy follows node.
.subckt pseudo_bias node gate ipr nref vdd vss
xfollower vdd node follow vss sg13_lv_nmos w=0.3u l=1u ng=1 $ small gate load on the gigaohm node, and 0.15u put the high-pass corner at ff_hot over 3 khz
xcopy copy copy follow vss sg13_lv_nmos w=0.3u l=1u ng=1 $ matched to xfollower
xreplica gate gate copy copy sg13_lv_pmos w=3.75u l=1u ng=25 $ 25 fingers of the pseudo-resistor device
xsource copy ipr vdd vdd sg13_lv_pmos w=1u l=5u ng=2 $ 2 units: 6.5 na

* sinks
* Each sink is a stack of four l=20u devices, so it shares the threshold of the l=20u
* nref diode. Single l=80u sinks against that diode raised the high-pass corner to
* about 20 kHz at ss_cold.
xsinkf1 follow nref f1 vss sg13_lv_nmos w=0.3u l=20u ng=2 $ 2 units: 6.5 na
xsinkf2 f1 nref f2 vss sg13_lv_nmos w=0.3u l=20u ng=2 $ stack of xsinkf1
xsinkf3 f2 nref f3 vss sg13_lv_nmos w=0.3u l=20u ng=2 $ stack of xsinkf1
xsinkf4 f3 nref vss vss sg13_lv_nmos w=0.3u l=20u ng=2 $ stack of xsinkf1
xsinkg1 gate nref g1 vss sg13_lv_nmos w=0.15u l=20u ng=1 $ 1 unit: 3.25 na through the replica
xsinkg2 g1 nref g2 vss sg13_lv_nmos w=0.15u l=20u ng=1 $ stack of xsinkg1
xsinkg3 g2 nref g3 vss sg13_lv_nmos w=0.15u l=20u ng=1 $ stack of xsinkg1
xsinkg4 g3 nref vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ stack of xsinkg1
.nodeset v(copy)=0.5 v(f1)=0.1 v(f2)=0.06 v(f3)=0.03 v(g1)=0.1 v(g2)=0.06 v(g3)=0.03
.ends pseudo_bias
