* bias_opamp: two-stage Miller op-amp, PMOS input, for the V-to-I loop
* Ports: supplies, inputs, PD (power-down, VDDD level, high = off), output. VDDA and VDDD come
* from one supply, so PD drives gates here directly.
.subckt bias_opamp VDDA VSSA INP INN PD OUT
* bias from a resistor, so no start-up device is needed
* I_B = (VDDA - VSG8)/RB = (1.2 - 0.43)/737k = 1.04 uA at tt
XRB PB RBN VSSA rppd w=0.5u l=90u b=15 $ 737k: 1 uA bias
* power-down: PD cuts RB's path and pulls PB and OUT to VDDA (tail, M7 and the pass device off)
* and X to VSSA (M6 off, so it does not fight the OUT pull-up)
XNI PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u $ PD inverter, static: long L for low leakage
XPI PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ PD inverter, static: long L for low leakage
XSRB RBN PDB VSSA VSSA sg13_lv_nmos w=1u l=0.5u $ bias path switch, ~3k on: 0.4 % of RB; off, 1.2 V across at pA
XPPB PB PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ PB pull-up, fights only leakage once RB is cut
XPOUT OUT PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u $ VG pull-up, charges the 2.3 pF of mirror gates in ~0.1 us
XNX X PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u $ X pull-down; off, pA on the first stage's 0.13 uA
XM8 PB PB VDDA VDDA sg13_lv_pmos w=1u l=2u m=4 $ bias diode, 4 units
XM5 S PB VDDA VDDA sg13_lv_pmos w=1u l=2u m=1 $ tail 0.26 uA, 1 unit
* input pair in its own well, body at the common source:
* no body effect, so more tail headroom at 0.3 V input
XM1 D1 INN S S sg13_lv_pmos w=1u l=4u m=1 $ weak inversion, gm 2 uS
XM2 X INP S S sg13_lv_pmos w=1u l=4u m=1 $ matches M1
* long NMOS loads keep X near 0.25 V, above VDSAT at 105 C: first-stage gain
* and so the systematic offset (0.3 mV max) stay good at every corner
XM3 D1 D1 VSSA VSSA sg13_lv_nmos w=0.5u l=8u m=1 $ mirror load 0.13 uA
XM4 X D1 VSSA VSSA sg13_lv_nmos w=0.5u l=8u m=1 $ matches M3
* second stage: 32 x M4 at 32 x its current, no systematic offset
XM6 OUT X VSSA VSSA sg13_lv_nmos w=0.5u l=8u m=32 $ 4.2 uA, gm 60 uS
XM7 OUT PB VDDA VDDA sg13_lv_pmos w=1u l=2u m=16 $ 4.2 uA, 16 units
* loop UGF = gm1 * gm_pass * R / CC = 2 uS * 4.3 / 2 pF: 0.68 MHz,
* below the second pole gm6 / C(OUT), C(OUT) = 2.3 pF of mirror gates
XCC OUT Z cap_cmim w=36u l=36u $ 2 pF Miller cap
XRZ Z X VSSA rppd w=0.5u l=70u b=0 $ 37k: LHP zero near the second pole
.ends bias_opamp
