* ck_load: the clock inputs of one phase line's eight switch cells, for the benches that hold
* clk_gen without the cells (clock.sp, the model bench's phase run). Each cell's CK drives only
* sw_ff's clock inverter, so the line sees that inverter eight times over, with the Miller charge of
* its output ckb, which carries the second inverter and four clock gates, as in spice/sw_ff.spice.
* The eight cells switch together, so m = 8 copies stand for them (their mismatch is not this
* load's business). tests/bench.test holds the first four lines to sw_ff's xc1n, xc1p, xc2n, xc2p.
.subckt ck_load VDDD VSSD CK
xc1n ckb CK VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u m=8 $ sw_ff xc1n: the CK pin's n gate
xc1p ckb CK VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u m=8 $ sw_ff xc1p: the CK pin's p gate
xc2n cki ckb VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u m=8 $ sw_ff xc2n: ckb's load
xc2p cki ckb VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u m=8 $ sw_ff xc2p: ckb's load
* the clock gates, each a minimum gate with its channel on a rail: on ckb xt1n (n) and xf2p, xt2p,
* xt3p (p); on cki xt1p (p) and xf2n, xt2n, xt3n (n)
xgbn VSSD ckb VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u m=8 $ xt1n's gate
xgbp VDDD ckb VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u m=24 $ xf2p, xt2p, xt3p gates
xgip VDDD cki VDDD VDDD sg13_lv_pmos w=0.15u l=0.13u m=8 $ xt1p's gate
xgin VSSD cki VSSD VSSD sg13_lv_nmos w=0.15u l=0.13u m=24 $ xf2n, xt2n, xt3n gates
.ends ck_load
