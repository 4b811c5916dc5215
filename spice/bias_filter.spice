* bias_filter: RC low-pass from the master diode node to the array gates
* Ports: supplies, input VM, PD (power-down, VDDD level, high = off), output VGB. VSSA feeds the
* PD inverter that the two PMOS pull-ups need.
.subckt bias_filter VDDA VSSA VM PD VGB
* f_c = 1/(2 pi R C), C = 16.8 pF here + 39 pF of array gates (1020 x 38 fF): 20 kHz at tt
* C held to 56 pF so the 1.57 uA sink slews VGB at 28 mV/us after a supply ramp
* resistor body on an n-well at VDDA: its parasitic cap joins the filter cap
XR VM VGB VDDA rppd w=0.5u l=69u b=3 $ 142k for 20 kHz; 6 nA gate leak drops 0.85 mV
XC1 VGB VDDA cap_cmim w=75u l=75u $ 8.4 pF, one of two
XC2 VGB VDDA cap_cmim w=75u l=75u $ 8.4 pF
* power-down: VM and VGB pulled to VDDA, so the master and every unit are off. VGB is pulled
* directly, not through R: 56 pF from about 0.6 V to VDDA in about 2 us. Off, the pull-ups' leakage
* adds to the gate leak above, so both are long devices.
XNI PDB PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u $ PD inverter, static: long L for low leakage
XPI PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ PD inverter, static: long L for low leakage
XPVM VM PDB VDDA VDDA sg13_lv_pmos w=0.3u l=2u $ VM pull-up, fights only leakage (sink off)
XPVGB VGB PDB VDDA VDDA sg13_lv_pmos w=2u l=1u $ VGB pull-up, ~20 uA into 56 pF
.ends bias_filter
