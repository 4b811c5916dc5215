* bias_filter: RC low-pass from the master diode node to the array gates
.subckt bias_filter VDDA VM VGB
* f_c = 1/(2 pi R C), C = 16.8 pF here + 39 pF of array gates (1020 x 38 fF): 20 kHz at tt
* C held to 56 pF so the 1.57 uA sink slews VGB at 28 mV/us after a supply ramp
* resistor body on an n-well at VDDA: its parasitic cap joins the filter cap
XR VM VGB VDDA rppd w=0.5u l=69u b=3 $ 142k for 20 kHz; 6 nA gate leak drops 0.85 mV
XC1 VGB VDDA cap_cmim w=75u l=75u $ 8.4 pF, one of two
XC2 VGB VDDA cap_cmim w=75u l=75u $ 8.4 pF
.ends bias_filter
