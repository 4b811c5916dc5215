* clofold sine bench: 1.875 MHz full-scale record, clean supplies
vdda vdda 0 {vdd}
.include macro_tran.sp
