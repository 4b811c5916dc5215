* clofold ripple bench: 10 mV peak of 5.25 MHz on VDDA
vdda vdda 0 dc {vdd} sin({vdd} 10m 5.25meg)
.include macro_tran.sp
