* sw_pair: PMOS differential current switch with isolation cascodes, one per bit
* SP_N low steers S to OUTP. Same cell for 98 nA (bit 0) to 12.55 uA (bit 7).
* All six devices sit in one n-well of their own tied to S: no body effect, which
* keeps V(S) at 0.76 V for 12.55 uA at ss_cold (limit 1.08 - 0.17 - 0.1 = 0.81 V).
* VDDA feeds only the layout's guard ring; no device connects to it.
* Glitch: a switch turning on draws its channel and overlap charge out of its drain node,
* which must also rise to the cascode's V_SG; the side turning off gives the same charge
* to its output. Both land on IOUTP - IOUTN with one sign per direction, whatever the bit's
* weight. Small switch and cascode keep that charge low, and a dummy on each drain node,
* gated by the opposite side's gate, puts it back: its gate rises when its node must rise.
* The dummies stay off (their node is low when their gate is low): overlap only.
.subckt sw_pair VDDA VSSA S SP_N SN_N OUTP OUTN
xsp xp SP_N S S sg13_lv_pmos w=1u l=0.13u  $ switch: 0.11 V drop at 12.55 uA, half the old charge
xsn xn SN_N S S sg13_lv_pmos w=1u l=0.13u  $ switch, mirror of xsp
xcp OUTP VSSA xp S sg13_lv_pmos w=2u l=0.13u  $ isolation, gate at VSSA; small: its source swings
xcn OUTN VSSA xn S sg13_lv_pmos w=2u l=0.13u  $ isolation, mirror of xcp
xdp xp SN_N xp S sg13_lv_pmos w=2u l=0.13u  $ dummy: cancels xp's charge, 2u balances ss_cold and ff_hot
xdn xn SP_N xn S sg13_lv_pmos w=2u l=0.13u  $ dummy, mirror of xdp
.ends sw_pair
