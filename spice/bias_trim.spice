* bias_trim: 5-bit binary-weighted trim mirror, master-current sink and the cascode bias VCAS
* Ports: supplies, inputs VG and TRIM4..TRIM0, PD (power-down, VDDD level, high = off), outputs VM
* and VCAS (gate of the array's 32 group cascodes).
.subckt bias_trim VDDA VSSA VG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VM VCAS
* units are copies of the pass unit: I_U = I_REF/64 = 84 nA
* I_SINK = (58 + word) * I_U / 4: word 16 gives 74/256 * I_REF, step 1/74 = 1.35 %,
* range -21 % / +20 % around word 16 covers the untrimmed +-14 %
* Each unit is its own instance, so the kit draws its own mismatch (m copies share one draw).
* A segment unit is four base units, two in series in each of two parallel legs: the same W/L
* and current, half the mismatch. With single units the trim DNL reached 0.33 step in 16 samples
* at tt (budget 0.2; the carry from 15 to 16 swaps 15 units for 16). The base stays single units: its
* mismatch only moves the untrimmed full scale. VG's gate load grows from 306 to 492 um2.
XMB_00 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ base, 58 units
XMB_01 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_02 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_03 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_04 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_05 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_06 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_07 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_08 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_09 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_10 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_11 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_12 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_13 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_14 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_15 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_16 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_17 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_18 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_19 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_20 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_21 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_22 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_23 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_24 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_25 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_26 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_27 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_28 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_29 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_30 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_31 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_32 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_33 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_34 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_35 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_36 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_37 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_38 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_39 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_40 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_41 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_42 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_43 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_44 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_45 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_46 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_47 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_48 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_49 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_50 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_51 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_52 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_53 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_54 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_55 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_56 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XMB_57 NC VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_00a1 P4_00a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ MSB, 16 units
XM4_00a2 N4 VG P4_00a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_00b1 P4_00b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_00b2 N4 VG P4_00b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_01a1 P4_01a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_01a2 N4 VG P4_01a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_01b1 P4_01b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_01b2 N4 VG P4_01b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_02a1 P4_02a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_02a2 N4 VG P4_02a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_02b1 P4_02b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_02b2 N4 VG P4_02b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_03a1 P4_03a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_03a2 N4 VG P4_03a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_03b1 P4_03b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_03b2 N4 VG P4_03b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_04a1 P4_04a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_04a2 N4 VG P4_04a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_04b1 P4_04b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_04b2 N4 VG P4_04b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_05a1 P4_05a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_05a2 N4 VG P4_05a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_05b1 P4_05b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_05b2 N4 VG P4_05b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_06a1 P4_06a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_06a2 N4 VG P4_06a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_06b1 P4_06b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_06b2 N4 VG P4_06b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_07a1 P4_07a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_07a2 N4 VG P4_07a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_07b1 P4_07b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_07b2 N4 VG P4_07b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_08a1 P4_08a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_08a2 N4 VG P4_08a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_08b1 P4_08b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_08b2 N4 VG P4_08b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_09a1 P4_09a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_09a2 N4 VG P4_09a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_09b1 P4_09b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_09b2 N4 VG P4_09b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_10a1 P4_10a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_10a2 N4 VG P4_10a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_10b1 P4_10b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_10b2 N4 VG P4_10b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_11a1 P4_11a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_11a2 N4 VG P4_11a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_11b1 P4_11b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_11b2 N4 VG P4_11b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_12a1 P4_12a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_12a2 N4 VG P4_12a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_12b1 P4_12b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_12b2 N4 VG P4_12b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_13a1 P4_13a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_13a2 N4 VG P4_13a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_13b1 P4_13b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_13b2 N4 VG P4_13b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_14a1 P4_14a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_14a2 N4 VG P4_14a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_14b1 P4_14b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_14b2 N4 VG P4_14b VDDA sg13_lv_pmos w=0.5u l=4u
XM4_15a1 P4_15a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_15a2 N4 VG P4_15a VDDA sg13_lv_pmos w=0.5u l=4u
XM4_15b1 P4_15b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM4_15b2 N4 VG P4_15b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_00a1 P3_00a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ 8 units
XM3_00a2 N3 VG P3_00a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_00b1 P3_00b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_00b2 N3 VG P3_00b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_01a1 P3_01a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_01a2 N3 VG P3_01a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_01b1 P3_01b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_01b2 N3 VG P3_01b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_02a1 P3_02a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_02a2 N3 VG P3_02a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_02b1 P3_02b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_02b2 N3 VG P3_02b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_03a1 P3_03a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_03a2 N3 VG P3_03a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_03b1 P3_03b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_03b2 N3 VG P3_03b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_04a1 P3_04a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_04a2 N3 VG P3_04a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_04b1 P3_04b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_04b2 N3 VG P3_04b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_05a1 P3_05a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_05a2 N3 VG P3_05a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_05b1 P3_05b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_05b2 N3 VG P3_05b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_06a1 P3_06a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_06a2 N3 VG P3_06a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_06b1 P3_06b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_06b2 N3 VG P3_06b VDDA sg13_lv_pmos w=0.5u l=4u
XM3_07a1 P3_07a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_07a2 N3 VG P3_07a VDDA sg13_lv_pmos w=0.5u l=4u
XM3_07b1 P3_07b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM3_07b2 N3 VG P3_07b VDDA sg13_lv_pmos w=0.5u l=4u
XM2_00a1 P2_00a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ 4 units
XM2_00a2 N2 VG P2_00a VDDA sg13_lv_pmos w=0.5u l=4u
XM2_00b1 P2_00b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_00b2 N2 VG P2_00b VDDA sg13_lv_pmos w=0.5u l=4u
XM2_01a1 P2_01a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_01a2 N2 VG P2_01a VDDA sg13_lv_pmos w=0.5u l=4u
XM2_01b1 P2_01b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_01b2 N2 VG P2_01b VDDA sg13_lv_pmos w=0.5u l=4u
XM2_02a1 P2_02a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_02a2 N2 VG P2_02a VDDA sg13_lv_pmos w=0.5u l=4u
XM2_02b1 P2_02b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_02b2 N2 VG P2_02b VDDA sg13_lv_pmos w=0.5u l=4u
XM2_03a1 P2_03a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_03a2 N2 VG P2_03a VDDA sg13_lv_pmos w=0.5u l=4u
XM2_03b1 P2_03b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM2_03b2 N2 VG P2_03b VDDA sg13_lv_pmos w=0.5u l=4u
XM1_00a1 P1_00a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ 2 units
XM1_00a2 N1 VG P1_00a VDDA sg13_lv_pmos w=0.5u l=4u
XM1_00b1 P1_00b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM1_00b2 N1 VG P1_00b VDDA sg13_lv_pmos w=0.5u l=4u
XM1_01a1 P1_01a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM1_01a2 N1 VG P1_01a VDDA sg13_lv_pmos w=0.5u l=4u
XM1_01b1 P1_01b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM1_01b2 N1 VG P1_01b VDDA sg13_lv_pmos w=0.5u l=4u
XM0_00a1 P0_00a VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u $ LSB, 1 unit
XM0_00a2 N0 VG P0_00a VDDA sg13_lv_pmos w=0.5u l=4u
XM0_00b1 P0_00b VG VDDA VDDA sg13_lv_pmos w=0.5u l=4u
XM0_00b2 N0 VG P0_00b VDDA sg13_lv_pmos w=0.5u l=4u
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
XMDC_0 NS NC ND VSSA sg13_lv_nmos w=32u l=8u $ input cascode, 4 units, W/L 4x bottom
XMDC_1 NS NC ND VSSA sg13_lv_nmos w=32u l=8u
XMDC_2 NS NC ND VSSA sg13_lv_nmos w=32u l=8u
XMDC_3 NS NC ND VSSA sg13_lv_nmos w=32u l=8u
XMD_0 ND NS VSSA VSSA sg13_lv_nmos w=8u l=8u $ input, 4 units, 6.2 uA at word 16
XMD_1 ND NS VSSA VSSA sg13_lv_nmos w=8u l=8u
XMD_2 ND NS VSSA VSSA sg13_lv_nmos w=8u l=8u
XMD_3 ND NS VSSA VSSA sg13_lv_nmos w=8u l=8u
XMSC VM NC NM VSSA sg13_lv_nmos w=32u l=8u m=1 $ output cascode
XMS NM NS VSSA VSSA sg13_lv_nmos w=8u l=8u m=1 $ sink, 1.57 uA at word 16
* power-down: the units are off (VG at VDDA); the sink's gates go to VSSA (NC follows through RC),
* so the sink is off and VM is left to bias_filter's pull-up
XNNS NS PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u $ sink gate pull-down; off, pA against 6.2 uA in MD
* VCAS: a replica of one group's stack at the master's current (16 units), so that VDDA - V(G)
* in every group equals V_SD of XPR1. XMRS/XMRSC copy the sink (XMS/XMSC): the master current,
* trim word included. XPR2 is a cascode of the array at 16 units' current: W = 16 x CAS_W0
* (tcl/array_map.tcl), the same L and n-well at VDDA, so it sits at the cascodes' current density
* and body bias and copies their V_SG. XPR1, gate at VCD, is in triode: its V_SD, the units' V_SD,
* rises with the units' V_dsat over corners (0.17 V ss_cold to 0.23 V ff_hot), as its own
* overdrive and mobility move with the units'. No self-biased loop: the sink sets it.
* VCAS 0.522 / 0.363 / 0.704 V at tt / ss_cold / ff_hot; the units keep 48 / 40 / 53 mV and bit 7's
* cascode 200 / 45 / 372 mV over their V_dsat (benches/msb_slice.tcl, nominal devices).
XMRS NR NS VSSA VSSA sg13_lv_nmos w=8u l=8u $ replica sink, copy of XMS: 1.57 uA at word 16
XMRSC VCD NC NR VSSA sg13_lv_nmos w=32u l=8u $ replica sink cascode, copy of XMSC
XPR2 VCD VCD XR VDDA sg13_lv_pmos w=4.8u l=0.5u $ cascode replica: 16 x CAS_W0, CAS_L
XPR1 XR VCD VDDA VDDA sg13_lv_pmos w=3.5u l=10u $ unit replica in triode: V_SD = unit V_dsat + margin
* Filter to VSSA: at 5.25 MHz VCAS stands still against VSSA, so the group nodes G do not follow
* VDDA ripple onto their long tracks. R x (C + 1.6 pF of cascode gates) about 1.4 us: still
* 0.7 V in a few us after power-down or a dead start. No DC current: gates only.
XRF VCD VCAS VSSA rppd w=0.5u l=73u b=7 $ 300k, body on the substrate
XCF VCAS VSSA cap_cmim w=45u l=45u $ 3.0 pF to VSSA
* power-down: the replica sink is off with the main sink (NS at VSSA, NC follows); VCAS and VCD
* are pulled to VDDA, so the cascodes are off with the units
XNIC PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u $ PD inverter, static: long L for low leakage
XPIC PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ PD inverter, static
XPUC VCAS PDB VDDA VDDA sg13_lv_pmos w=1u l=0.5u $ VCAS pull-up: 4.6 pF to VDDA in about 1 us
XPUD VCD PDB VDDA VDDA sg13_lv_pmos w=0.3u l=1u $ VCD pull-up, fights only leakage (sink off)
.ends bias_trim
