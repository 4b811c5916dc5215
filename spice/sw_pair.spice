* sw_pair: PMOS differential current switch with isolation cascodes, one per cell
* SP_N low steers S to OUTP. Same cell for 98 nA (bit 0) to 12.55 uA (bit 7).
* All six devices sit in one n-well of their own tied to S: no body effect on the switches.
* Bit 7's V(S) sets the room left for the group's unit and cascode above it (cs_array): at
* ss_cold 1.5 um switches put it at 0.73 V for 12.4 uA (1 um: 0.76 V, 2 um: 0.70 V), so the
* unit and the cascode each keep about 40 mV over V_dsat (benches/msb_slice.tcl).
* VDDA feeds only the layout's guard ring; no device connects to it.
* Glitch: a switch turning on draws its channel and overlap charge out of its drain node,
* which must also rise to the cascode's V_SG; the side turning off gives the same charge
* to its output. Both land on IOUTP - IOUTN with one sign per direction, whatever the bit's
* weight. Small switch and cascode keep that charge low, and a dummy on each drain node,
* gated by the opposite side's gate, puts it back: its gate rises when its node must rise.
* The dummies stay off (their node is low when their gate is low): overlap only.
.subckt sw_pair VDDA VSSA S SP_N SN_N OUTP OUTN
xsp xp SP_N S S sg13_lv_pmos w=1.5u l=0.13u  $ switch: 0.08 V drop at 12.55 uA ss_cold; 2u: glitch -0.66 fC there
xsn xn SN_N S S sg13_lv_pmos w=1.5u l=0.13u  $ switch, mirror of xsp
xcp OUTP VSSA xp S sg13_lv_pmos w=2u l=0.13u  $ isolation, gate at VSSA; small: its source swings
xcn OUTN VSSA xn S sg13_lv_pmos w=2u l=0.13u  $ isolation, mirror of xcp
xdp xp SN_N xp S sg13_lv_pmos w=2u l=0.13u  $ dummy: cancels xp's charge; 2u balances ss_cold and ff_hot (2.5u: ff_hot +0.40 fC)
xdn xn SP_N xn S sg13_lv_pmos w=2u l=0.13u  $ dummy, mirror of xdp
.ends sw_pair
