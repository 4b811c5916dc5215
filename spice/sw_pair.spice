* sw_pair: PMOS differential current switch with isolation cascodes, one per bit
* SP_N low steers S to OUTP. Same cell for 98 nA (bit 0) to 12.55 uA (bit 7).
* All four devices sit in one n-well of their own tied to S: no body effect, which
* keeps V(S) at 0.68 V for 12.55 uA at ss_cold (0.74 V with the well at VDDA).
* VDDA feeds only the layout's guard ring; no device connects to it.
.subckt sw_pair VDDA VSSA S SP_N SN_N OUTP OUTN
xsp xp SP_N S S sg13_lv_pmos w=2u l=0.13u  $ switch: 0.1 V drop at 12.55 uA, 3 fF gate
xsn xn SN_N S S sg13_lv_pmos w=2u l=0.13u  $ switch, mirror of xsp
xcp OUTP VSSA xp S sg13_lv_pmos w=8u l=0.2u ng=2  $ isolation: wide, low V_SG; gate at VSSA
xcn OUTN VSSA xn S sg13_lv_pmos w=8u l=0.2u ng=2  $ isolation, mirror of xcp
.ends sw_pair
