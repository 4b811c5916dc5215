* bias_trim: 5-bit binary-weighted trim mirror and master-current sink
.subckt bias_trim VDDA VSSA VG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VM
* units are copies of the pass unit: I_U = I_REF/64 = 84 nA
* I_SINK = (58 + word) * I_U / 4: word 16 gives 74/256 * I_REF, step 1/74 = 1.35 %,
* range -21 % / +20 % around word 16 covers the untrimmed +-14 %
XMB NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=58 $ base, 58 units
XM4 N4 VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=16 $ MSB, 16 units
XM3 N3 VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=8 $ 8 units
XM2 N2 VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=4 $ 4 units
XM1 N1 VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=2 $ 2 units
XM0 N0 VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u m=1 $ LSB, 1 unit
* NMOS switches take the VDDD-level bits directly: no inverter, and an off
* segment simply starves (its drain rises to VDDA), leaving the gate load unchanged
XS4 N4 TRIM4 NC VSSA sg13_lv_nmos w=1u l=0.5u m=4 $ 1.3 uA, few mV drop
XS3 N3 TRIM3 NC VSSA sg13_lv_nmos w=1u l=0.5u m=2 $ scaled with weight
XS2 N2 TRIM2 NC VSSA sg13_lv_nmos w=1u l=0.5u m=1 $ scaled with weight
XS1 N1 TRIM1 NC VSSA sg13_lv_nmos w=1u l=0.5u m=1 $ small current
XS0 N0 TRIM0 NC VSSA sg13_lv_nmos w=1u l=0.5u m=1 $ small current
* 4:1 cascode mirror into VM. Weak-inversion DIBL alone moves a plain sink
* 10 % over VM = 0.25..0.75 V. Deep weak inversion (W/L 1) and wide cascodes
* (W/L 4) leave the bottom devices at VDS = VGS(MD) - VGS(MDC) + RC drop,
* about 0.12 V, so the sink stays saturated down to VM = 0.25 V at 105 C
XRC NC NS VSSA rppd w=0.5u l=7.7u b=0 $ 4.2k: 26 mV cascode margin
XMDC NS NC ND VSSA sg13_lv_nmos w=32u l=8u m=4 $ input cascode, W/L 4x bottom
XMD ND NS VSSA VSSA sg13_lv_nmos w=8u l=8u m=4 $ input, 6.2 uA at word 16
XMSC VM NC NM VSSA sg13_lv_nmos w=32u l=8u m=1 $ output cascode
XMS NM NS VSSA VSSA sg13_lv_nmos w=8u l=8u m=1 $ sink, 1.57 uA at word 16
.ends bias_trim
