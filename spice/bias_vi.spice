* bias_vi: V-to-I pass device and reference resistor, I_REF = VREF/R
.subckt bias_vi VDDA VSSA VG FB
XMP FB VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=64 $ 64 trim units, 84 nA each
XR FB VSSA VSSA rppd w=1u l=53.33u b=3 $ 55.8k: I_REF 5.4 uA
.ends bias_vi
