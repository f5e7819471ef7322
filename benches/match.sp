* off-chip l-match, fixed at its tt design for every corner
* the 1 pf at rf leaves no room for a shunt c there, so the series l resonates pad and chip
* and the shunt c on the antenna side sets the transformation. rloss gives the l a q of 30.
.subckt offchip_match ant rf
cmatch ant 0 8.7p
lmatch ant lm 30.4n
rloss lm rf 5.83

* pad, esd and package at rf
* 1 pf allowance. the kit's 2 kv esd diode pair (diodevdd_2kv, diodevss_2kv) is 64 ff at
* zero bias from cj0 times area, and the rest is left for the 80 um bond pad and a package lead.
cpad rf 0 1p
.ends offchip_match
