* sw_ff: static master-slave rising-edge flip-flop driving one sw_pair
* Master: transmission gate in, clocked-inverter feedback. Slave: both polarities
* written at once through two transmission gates into a weak cross-coupled pair, so
* s and sb move together and Q, QB follow within one gate delay of each other.
* Latch nodes for .nodeset: m (master, = D), mb; s (slave, = Q), sb.
.subckt sw_ff VDDD VSSD D CK Q QB
* clock: CK sees one minimum inverter
xc1n ckb CK VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u  $ minimum, CK load about 1 fF
xc1p ckb CK VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum, CK load
xc2n cki ckb VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u  $ drives four clock gates
xc2p cki ckb VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u  $ 2x for the p mobility
* master: transparent while CK is low
xt1n D ckb m VSSD sg13_lv_nmos w=0.15u l=0.13u  $ input gate, minimum
xt1p D cki m VDDD sg13_lv_pmos w=0.15u l=0.13u  $ input gate, minimum
xi1n mb m VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u  $ master inverter
xi1p mb m VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u  $ master inverter
xf1p fa mb VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u  $ feedback, on while CK high
xf2p m ckb fa VDDD sg13_lv_pmos w=0.15u l=0.13u  $ feedback clock gate
xf2n m cki fb VSSD sg13_lv_nmos w=0.15u l=0.13u  $ feedback clock gate
xf1n fb mb VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u  $ feedback
xi2n m2 mb VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u  $ true copy of m, drives the slave
xi2p m2 mb VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u  $ true copy of m
* slave: written while CK is high, both sides at once
xt2n mb cki sb VSSD sg13_lv_nmos w=0.15u l=0.13u  $ slave gate, sb side
xt2p mb ckb sb VDDD sg13_lv_pmos w=0.15u l=0.13u  $ slave gate, sb side
xt3n m2 cki s VSSD sg13_lv_nmos w=0.15u l=0.13u  $ slave gate, s side
xt3p m2 ckb s VDDD sg13_lv_pmos w=0.15u l=0.13u  $ slave gate, s side
xk1n s sb VSSD VSSD sg13_lv_nmos w=0.15u l=0.5u  $ keeper, long L: gates overpower it
xk1p s sb VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u  $ keeper, long L
xk2n sb s VSSD VSSD sg13_lv_nmos w=0.15u l=0.5u  $ keeper, long L
xk2p sb s VDDD VDDD sg13_lv_pmos w=0.15u l=0.5u  $ keeper, long L
* outputs: one switch gate each (about 5 fF). Strong pull-down, weak pull-up: the
* falling output leads, so SP_N and SN_N cross below VDDD/2 (both switches on for
* an instant, S never loses its path) with Q/QB skew under 50 ps.
xqn Q sb VSSD VSSD sg13_lv_nmos w=1.0u l=0.13u  $ strong pull-down, fall first
xqp Q sb VDDD VDDD sg13_lv_pmos w=0.25u l=0.13u  $ weak pull-up: low crossing vs skew
xbn QB s VSSD VSSD sg13_lv_nmos w=1.0u l=0.13u  $ strong pull-down, fall first
xbp QB s VDDD VDDD sg13_lv_pmos w=0.25u l=0.13u  $ weak pull-up: low crossing vs skew
.ends sw_ff
