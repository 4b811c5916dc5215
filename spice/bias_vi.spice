* bias_vi: V-to-I pass device and reference resistor, I_REF = VREF/R
* Ports: supplies, input VG, PD (power-down, VDDD level, high = off), output FB.
.subckt bias_vi VDDA VSSA VG PD FB
* power-down: the op-amp pulls VG to VDDA, so the pass units are off; FB is held at VSSA here,
* whatever the off units leak, so the loop wakes from a known state
XNFB FB PD VSSA VSSA sg13_lv_nmos w=0.3u l=1u $ FB pull-down; off, fA at FB = VREF against I_REF 5.4 uA
* 64 units as separate instances: each draws its own mismatch, as the trim units do
XMP_00 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ 64 trim units, 84 nA each
XMP_01 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_02 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_03 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_04 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_05 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_06 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_07 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_08 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_09 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_10 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_11 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_12 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_13 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_14 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_15 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_16 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_17 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_18 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_19 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_20 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_21 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_22 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_23 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_24 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_25 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_26 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_27 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_28 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_29 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_30 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_31 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_32 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_33 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_34 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_35 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_36 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_37 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_38 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_39 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_40 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_41 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_42 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_43 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_44 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_45 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_46 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_47 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_48 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_49 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_50 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_51 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_52 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_53 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_54 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_55 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_56 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_57 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_58 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_59 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_60 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_61 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_62 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMP_63 FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XR FB VSSA VSSA rppd w=1u l=53.33u b=3 $ 55.8k: I_REF 5.4 uA
.ends bias_vi
